Setpoint ramped by stepping D
=============================

The analog section without the sequencer, run by make ramp at the four corners, nominal devices, schematic blocks with the extracted core: D steps up one code every 250 ns from 120 to 136, rests 1 us, and steps down one code every 500 ns to 120. fast_closed_after_us is the time from the first step of the 250 ns ramp to the switch closing again, fast_end_error_lsb VOUT's error at code 136 1.24 us after the last of those steps, and slow_128_error_lsb and slow_121_error_lsb VOUT's error 10 ns before the next step of the 500 ns ramp.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - ramp
     - typical
     - fast_close_at = 7.6136e-06, fast_end_v = 0.83097, slow_128_v = 0.79948, slow_121_v = 0.77217, fast_closed_after_us = 4.0136, fast_end_error_lsb = -0.072678, slow_128_error_lsb = -0.13437, slow_121_error_lsb = -0.12532
     - none
   * - ramp
     - slow_cold
     - fast_close_at = 7.6673e-06, fast_end_v = 0.83098, slow_128_v = 0.79933, slow_121_v = 0.77202, fast_closed_after_us = 4.0673, fast_end_error_lsb = -0.067968, slow_128_error_lsb = -0.17236, slow_121_error_lsb = -0.16324
     - none
   * - ramp
     - slow_hot
     - fast_close_at = 7.6837e-06, fast_end_v = 0.83083, slow_128_v = 0.7998, slow_121_v = 0.7725, fast_closed_after_us = 4.0837, fast_end_error_lsb = -0.10732, slow_128_error_lsb = -0.050688, slow_121_error_lsb = -0.040794
     - none
   * - ramp
     - fast_hot
     - fast_close_at = 3.8202e-06, fast_end_v = 0.83084, slow_128_v = 0.79956, slow_121_v = 0.77226, fast_closed_after_us = 0.22016, fast_end_error_lsb = -0.10378, slow_128_error_lsb = -0.11149, slow_121_error_lsb = -0.10044
     - none

Runs that failed: none.

Rows missed: none.
