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
     - part=1.0: glitch_lsb = 0.049042, part=1.0: glitch_rise_lsb = 0.02545, part=1.0: glitch_fall_lsb = 0.049042, part=1.0: impulse_nvs = 0.037296, part=1.0: hold_min_ns = 263.22, part=1.0: hold_max_ns = 263.8, part=1.0: injection_lsb = 0.037447, part=1.0: droop_lsb = 2.888e-06, part=1.0: step_error_lsb = 0.010475
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=1.0: glitch_lsb = 0.043422, part=1.0: glitch_rise_lsb = 0.020118, part=1.0: glitch_fall_lsb = 0.043422, part=1.0: impulse_nvs = 0.042778, part=1.0: hold_min_ns = 316.93, part=1.0: hold_max_ns = 317.53, part=1.0: injection_lsb = 0.037468, part=1.0: droop_lsb = 8.4042e-07, part=1.0: step_error_lsb = 0.065872
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=1.0: glitch_lsb = 0.039467, part=1.0: glitch_rise_lsb = 0.025351, part=1.0: glitch_fall_lsb = 0.039467, part=1.0: impulse_nvs = 0.04027, part=1.0: hold_min_ns = 333.08, part=1.0: hold_max_ns = 334.05, part=1.0: injection_lsb = 0.031131, part=1.0: droop_lsb = 0.00018882, part=1.0: step_error_lsb = 0.11767
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=1.0: glitch_lsb = 0.055736, part=1.0: glitch_rise_lsb = 0.033046, part=1.0: glitch_fall_lsb = 0.055736, part=1.0: impulse_nvs = 0.032241, part=1.0: hold_min_ns = 220.11, part=1.0: hold_max_ns = 220.76, part=1.0: injection_lsb = 0.037974, part=1.0: droop_lsb = 0.00038142, part=1.0: step_error_lsb = 0.0057729
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - typical
     - part=2.0: glitch_lsb = 0.0491, part=2.0: glitch_rise_lsb = 0.019444, part=2.0: glitch_fall_lsb = 0.0491, part=2.0: impulse_nvs = 0.043425, part=2.0: hold_min_ns = 263.31, part=2.0: hold_max_ns = 263.93, part=2.0: injection_lsb = 0.043169, part=2.0: droop_lsb = 1.5126e-06, part=2.0: step_error_lsb = 0.015881
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=2.0: glitch_lsb = 0.043747, part=2.0: glitch_rise_lsb = 0.014864, part=2.0: glitch_fall_lsb = 0.043747, part=2.0: impulse_nvs = 0.048324, part=2.0: hold_min_ns = 317, part=2.0: hold_max_ns = 317.67, part=2.0: injection_lsb = 0.041275, part=2.0: droop_lsb = 7.9202e-07, part=2.0: step_error_lsb = 0.095022
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=2.0: glitch_lsb = 0.039317, part=2.0: glitch_rise_lsb = 0.023441, part=2.0: glitch_fall_lsb = 0.039317, part=2.0: impulse_nvs = 0.04525, part=2.0: hold_min_ns = 333.2, part=2.0: hold_max_ns = 334.26, part=2.0: injection_lsb = 0.035008, part=2.0: droop_lsb = 0.00016857, part=2.0: step_error_lsb = 0.20207
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=2.0: glitch_lsb = 0.056082, part=2.0: glitch_rise_lsb = 0.02667, part=2.0: glitch_fall_lsb = 0.056082, part=2.0: impulse_nvs = 0.038799, part=2.0: hold_min_ns = 220.24, part=2.0: hold_max_ns = 220.9, part=2.0: injection_lsb = 0.045405, part=2.0: droop_lsb = 0.00021057, part=2.0: step_error_lsb = 0.0066483
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - typical
     - part=3.0: glitch_lsb = 0.048495, part=3.0: glitch_rise_lsb = 0.014869, part=3.0: glitch_fall_lsb = 0.048495, part=3.0: impulse_nvs = 0.047797, part=3.0: hold_min_ns = 263.44, part=3.0: hold_max_ns = 264.06, part=3.0: injection_lsb = 0.047605, part=3.0: droop_lsb = 9.8452e-07, part=3.0: step_error_lsb = 0.016085
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=3.0: glitch_lsb = 0.0423, part=3.0: glitch_rise_lsb = 0.010308, part=3.0: glitch_fall_lsb = 0.0423, part=3.0: impulse_nvs = 0.051126, part=3.0: hold_min_ns = 317.13, part=3.0: hold_max_ns = 317.81, part=3.0: injection_lsb = 0.042163, part=3.0: droop_lsb = 7.5257e-07, part=3.0: step_error_lsb = 0.046408
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=3.0: glitch_lsb = 0.044311, part=3.0: glitch_rise_lsb = 0.026338, part=3.0: glitch_fall_lsb = 0.044311, part=3.0: impulse_nvs = 0.056743, part=3.0: hold_min_ns = 333.46, part=3.0: hold_max_ns = 334.47, part=3.0: injection_lsb = 0.043846, part=3.0: droop_lsb = 0.00014861, part=3.0: step_error_lsb = 0.26419
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=3.0: glitch_lsb = 0.062887, part=3.0: glitch_rise_lsb = 0.02088, part=3.0: glitch_fall_lsb = 0.062887, part=3.0: impulse_nvs = 0.049586, part=3.0: hold_min_ns = 220.38, part=3.0: hold_max_ns = 221.05, part=3.0: injection_lsb = 0.058602, part=3.0: droop_lsb = 7.7636e-05, part=3.0: step_error_lsb = 0.0035695
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic

Runs that failed: none.

Rows missed: none.
