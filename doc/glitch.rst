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
     - part=1.0: glitch_lsb = 0.048139, part=1.0: glitch_rise_lsb = 0.025463, part=1.0: glitch_fall_lsb = 0.048139, part=1.0: impulse_nvs = 0.034574, part=1.0: hold_min_ns = 244.96, part=1.0: hold_max_ns = 262.25, part=1.0: injection_lsb = 0.037204, part=1.0: droop_lsb = 2.8682e-06, part=1.0: step_error_lsb = 0.010423
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=1.0: the post of bench glitch exited with 1: error: glitch: part '1.0' is not a number; see build/signoff/crossings/glitch.slow_cold.part_1/spec/glitch/slow_cold_part_1.0/post.log
     - glitch not measured; glitch_impulse not measured; glitch_droop not measured; glitch_injection not measured
   * - glitch
     - slow_hot
     - part=1.0: glitch_lsb = 0.039014, part=1.0: glitch_rise_lsb = 0.023377, part=1.0: glitch_fall_lsb = 0.039014, part=1.0: impulse_nvs = 0.039282, part=1.0: hold_min_ns = 309.35, part=1.0: hold_max_ns = 331.31, part=1.0: injection_lsb = 0.030919, part=1.0: droop_lsb = 0.00017518, part=1.0: step_error_lsb = 0.11072
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=1.0: glitch_lsb = 0.055671, part=1.0: glitch_rise_lsb = 0.028256, part=1.0: glitch_fall_lsb = 0.055671, part=1.0: impulse_nvs = 0.031982, part=1.0: hold_min_ns = 198.51, part=1.0: hold_max_ns = 219.43, part=1.0: injection_lsb = 0.037864, part=1.0: droop_lsb = 0.00037681, part=1.0: step_error_lsb = 0.0057897
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - typical
     - part=2.0: glitch_lsb = 0.048715, part=2.0: glitch_rise_lsb = 0.019471, part=2.0: glitch_fall_lsb = 0.048715, part=2.0: impulse_nvs = 0.043175, part=2.0: hold_min_ns = 243.93, part=2.0: hold_max_ns = 262.02, part=2.0: injection_lsb = 0.042951, part=2.0: droop_lsb = 1.4837e-06, part=2.0: step_error_lsb = 0.015272
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=2.0: glitch_lsb = 0.043316, part=2.0: glitch_rise_lsb = 0.0063853, part=2.0: glitch_fall_lsb = 0.043316, part=2.0: impulse_nvs = 0.048111, part=2.0: hold_min_ns = 294.28, part=2.0: hold_max_ns = 315.1, part=2.0: injection_lsb = 0.041536, part=2.0: droop_lsb = 8.1729e-07, part=2.0: step_error_lsb = 0.094259
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=2.0: glitch_lsb = 0.039458, part=2.0: glitch_rise_lsb = 0.019376, part=2.0: glitch_fall_lsb = 0.039458, part=2.0: impulse_nvs = 0.043325, part=2.0: hold_min_ns = 309.18, part=2.0: hold_max_ns = 331.31, part=2.0: injection_lsb = 0.034976, part=2.0: droop_lsb = 0.00016722, part=2.0: step_error_lsb = 0.19684
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=2.0: the post of bench glitch exited with 1: error: glitch: part '2.0' is not a number; see build/signoff/crossings/glitch.fast_hot.part_2/spec/glitch/fast_hot_part_2.0/post.log
     - glitch not measured; glitch_impulse not measured; glitch_droop not measured; glitch_injection not measured
   * - glitch
     - typical
     - part=3.0: glitch_lsb = 0.048451, part=3.0: glitch_rise_lsb = 0.010287, part=3.0: glitch_fall_lsb = 0.048451, part=3.0: impulse_nvs = 0.045493, part=3.0: hold_min_ns = 243.74, part=3.0: hold_max_ns = 262.01, part=3.0: injection_lsb = 0.047712, part=3.0: droop_lsb = 9.9694e-07, part=3.0: step_error_lsb = 0.015734
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_cold
     - part=3.0: glitch_lsb = 0.04161, part=3.0: glitch_rise_lsb = 0.0053445, part=3.0: glitch_fall_lsb = 0.04161, part=3.0: impulse_nvs = 0.049455, part=3.0: hold_min_ns = 293.73, part=3.0: hold_max_ns = 315.75, part=3.0: injection_lsb = 0.042655, part=3.0: droop_lsb = 7.7769e-07, part=3.0: step_error_lsb = 0.045775
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - slow_hot
     - part=3.0: glitch_lsb = 0.043997, part=3.0: glitch_rise_lsb = 0.025615, part=3.0: glitch_fall_lsb = 0.043997, part=3.0: impulse_nvs = 0.053049, part=3.0: hold_min_ns = 309.79, part=3.0: hold_max_ns = 331, part=3.0: injection_lsb = 0.043873, part=3.0: droop_lsb = 0.00014711, part=3.0: step_error_lsb = 0.26349
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic
   * - glitch
     - fast_hot
     - part=3.0: glitch_lsb = 0.062273, part=3.0: glitch_rise_lsb = 0.0064224, part=3.0: glitch_fall_lsb = 0.062273, part=3.0: impulse_nvs = 0.045409, part=3.0: hold_min_ns = 198.02, part=3.0: hold_max_ns = 219.57, part=3.0: injection_lsb = 0.058685, part=3.0: droop_lsb = 7.5845e-05, part=3.0: step_error_lsb = 0.0035923
     - glitch met on the schematic; glitch_impulse measured on the schematic; glitch_droop measured on the schematic; glitch_injection measured on the schematic

Runs that failed: glitch at slow_cold; glitch at fast_hot.

Rows missed: glitch at typical: glitch_impulse; glitch at typical: glitch_droop; glitch at typical: glitch_injection; glitch at slow_cold: glitch; glitch at slow_cold: glitch_impulse; glitch at slow_cold: glitch_droop; glitch at slow_cold: glitch_injection; glitch at slow_hot: glitch_impulse; glitch at slow_hot: glitch_droop; glitch at slow_hot: glitch_injection; glitch at fast_hot: glitch_impulse; glitch at fast_hot: glitch_droop; glitch at fast_hot: glitch_injection; glitch at typical: glitch_impulse; glitch at typical: glitch_droop; glitch at typical: glitch_injection; glitch at slow_cold: glitch_impulse; glitch at slow_cold: glitch_droop; glitch at slow_cold: glitch_injection; glitch at slow_hot: glitch_impulse; glitch at slow_hot: glitch_droop; glitch at slow_hot: glitch_injection; glitch at fast_hot: glitch; glitch at fast_hot: glitch_impulse; glitch at fast_hot: glitch_droop; glitch at fast_hot: glitch_injection; glitch at typical: glitch_impulse; glitch at typical: glitch_droop; glitch at typical: glitch_injection; glitch at slow_cold: glitch_impulse; glitch at slow_cold: glitch_droop; glitch at slow_cold: glitch_injection; glitch at slow_hot: glitch_impulse; glitch at slow_hot: glitch_droop; glitch at slow_hot: glitch_injection; glitch at fast_hot: glitch_impulse; glitch at fast_hot: glitch_droop; glitch at fast_hot: glitch_injection.
