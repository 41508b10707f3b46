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
     - fast_close_at = 7.5964e-06, fast_end_v = 0.83097, slow_128_v = 0.79955, slow_121_v = 0.77225, fast_closed_after_us = 3.9964, fast_end_error_lsb = -0.072653, slow_128_error_lsb = -0.11538, slow_121_error_lsb = -0.10467
     - none
   * - ramp
     - slow_cold
     - fast_close_at = 7.6482e-06, fast_end_v = 0.83098, slow_128_v = 0.79934, slow_121_v = 0.77201, fast_closed_after_us = 4.0482, fast_end_error_lsb = -0.068147, slow_128_error_lsb = -0.16922, slow_121_error_lsb = -0.16521
     - none
   * - ramp
     - slow_hot
     - fast_close_at = 7.6602e-06, fast_end_v = 0.83084, slow_128_v = 0.79961, slow_121_v = 0.7723, fast_closed_after_us = 4.0602, fast_end_error_lsb = -0.10611, slow_128_error_lsb = -0.099584, slow_121_error_lsb = -0.090253
     - none
   * - ramp
     - fast_hot
     - fast_close_at = 3.8046e-06, fast_end_v = 0.83084, slow_128_v = 0.7996, slow_121_v = 0.7723, fast_closed_after_us = 0.2046, fast_end_error_lsb = -0.10378, slow_128_error_lsb = -0.1023, slow_121_error_lsb = -0.091072
     - none

Runs that failed: none.

Rows missed: none.
