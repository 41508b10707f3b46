Code-step glitch at every corner
================================

The glitch bench at the four corners, run by make glitch, nominal devices, schematic blocks with the extracted core: single-code steps both ways across each of the 15 row boundaries, in three parts of five boundaries (part=1 to part=3). glitch_lsb is VOUT's largest excursion against the step's direction, impulse_nvs its largest area, hold_min_ns and hold_max_ns the range of the holds from the code edge, injection_lsb the largest step of VOUT as the switch opens and droop_lsb its largest drift through a hold. CI runs the bench at fast_hot, its worst corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - glitch
     - typical
     - part=1.0: glitch_lsb = 0.048464, part=1.0: glitch_rise_lsb = 0.02545, part=1.0: glitch_fall_lsb = 0.048464, part=1.0: impulse_nvs = 0.037241, part=1.0: hold_min_ns = 263.22, part=1.0: hold_max_ns = 263.8, part=1.0: injection_lsb = 0.037439, part=1.0: droop_lsb = 2.8862e-06, part=1.0: step_error_lsb = 0.010475
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=1.0: glitch_lsb = 0.043331, part=1.0: glitch_rise_lsb = 0.020107, part=1.0: glitch_fall_lsb = 0.043331, part=1.0: impulse_nvs = 0.04273, part=1.0: hold_min_ns = 316.93, part=1.0: hold_max_ns = 317.54, part=1.0: injection_lsb = 0.037445, part=1.0: droop_lsb = 8.3204e-07, part=1.0: step_error_lsb = 0.065871
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=1.0: glitch_lsb = 0.039492, part=1.0: glitch_rise_lsb = 0.025367, part=1.0: glitch_fall_lsb = 0.039492, part=1.0: impulse_nvs = 0.040268, part=1.0: hold_min_ns = 333.08, part=1.0: hold_max_ns = 334.05, part=1.0: injection_lsb = 0.03113, part=1.0: droop_lsb = 0.00018871, part=1.0: step_error_lsb = 0.11767
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=1.0: glitch_lsb = 0.055667, part=1.0: glitch_rise_lsb = 0.033039, part=1.0: glitch_fall_lsb = 0.055667, part=1.0: impulse_nvs = 0.032254, part=1.0: hold_min_ns = 220.11, part=1.0: hold_max_ns = 220.76, part=1.0: injection_lsb = 0.037974, part=1.0: droop_lsb = 0.00038142, part=1.0: step_error_lsb = 0.0057728
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - typical
     - part=2.0: glitch_lsb = 0.049063, part=2.0: glitch_rise_lsb = 0.019529, part=2.0: glitch_fall_lsb = 0.049063, part=2.0: impulse_nvs = 0.043425, part=2.0: hold_min_ns = 263.31, part=2.0: hold_max_ns = 263.93, part=2.0: injection_lsb = 0.043174, part=2.0: droop_lsb = 1.4909e-06, part=2.0: step_error_lsb = 0.015883
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=2.0: glitch_lsb = 0.043852, part=2.0: glitch_rise_lsb = 0.014826, part=2.0: glitch_fall_lsb = 0.043852, part=2.0: impulse_nvs = 0.048345, part=2.0: hold_min_ns = 317, part=2.0: hold_max_ns = 317.66, part=2.0: injection_lsb = 0.041263, part=2.0: droop_lsb = 7.821e-07, part=2.0: step_error_lsb = 0.094539
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=2.0: glitch_lsb = 0.039646, part=2.0: glitch_rise_lsb = 0.023412, part=2.0: glitch_fall_lsb = 0.039646, part=2.0: impulse_nvs = 0.04525, part=2.0: hold_min_ns = 333.2, part=2.0: hold_max_ns = 334.25, part=2.0: injection_lsb = 0.035008, part=2.0: droop_lsb = 0.00016857, part=2.0: step_error_lsb = 0.20207
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=2.0: glitch_lsb = 0.056081, part=2.0: glitch_rise_lsb = 0.026665, part=2.0: glitch_fall_lsb = 0.056081, part=2.0: impulse_nvs = 0.038799, part=2.0: hold_min_ns = 220.24, part=2.0: hold_max_ns = 220.91, part=2.0: injection_lsb = 0.045404, part=2.0: droop_lsb = 0.00021057, part=2.0: step_error_lsb = 0.006648
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - typical
     - part=3.0: glitch_lsb = 0.048461, part=3.0: glitch_rise_lsb = 0.014765, part=3.0: glitch_fall_lsb = 0.048461, part=3.0: impulse_nvs = 0.047752, part=3.0: hold_min_ns = 263.44, part=3.0: hold_max_ns = 264.06, part=3.0: injection_lsb = 0.047605, part=3.0: droop_lsb = 9.7629e-07, part=3.0: step_error_lsb = 0.016083
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=3.0: glitch_lsb = 0.04231, part=3.0: glitch_rise_lsb = 0.010261, part=3.0: glitch_fall_lsb = 0.04231, part=3.0: impulse_nvs = 0.051122, part=3.0: hold_min_ns = 317.13, part=3.0: hold_max_ns = 317.81, part=3.0: injection_lsb = 0.042042, part=3.0: droop_lsb = 7.4464e-07, part=3.0: step_error_lsb = 0.046513
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=3.0: glitch_lsb = 0.04431, part=3.0: glitch_rise_lsb = 0.026351, part=3.0: glitch_fall_lsb = 0.04431, part=3.0: impulse_nvs = 0.056742, part=3.0: hold_min_ns = 333.46, part=3.0: hold_max_ns = 334.47, part=3.0: injection_lsb = 0.043845, part=3.0: droop_lsb = 0.00014861, part=3.0: step_error_lsb = 0.2642
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=3.0: glitch_lsb = 0.062885, part=3.0: glitch_rise_lsb = 0.020879, part=3.0: glitch_fall_lsb = 0.062885, part=3.0: impulse_nvs = 0.049585, part=3.0: hold_min_ns = 220.38, part=3.0: hold_max_ns = 221.05, part=3.0: injection_lsb = 0.058602, part=3.0: droop_lsb = 7.7636e-05, part=3.0: step_error_lsb = 0.0035696
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic

Runs that failed: none.

Rows missed: none.
