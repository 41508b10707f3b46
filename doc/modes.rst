Mode changes at every corner
============================

The supplies benches at the four corners, the wake-up at four clock phases against the release of PD at slow_cold, code changes in the count, a power-down pulse while active and CLK stopped after READY through a BGOOD dip at slow_cold, and the bias-good trips with the error at code 200 against AVDD at DC, run by make modes, nominal devices, schematic blocks with the extracted core. modes_fall is the fall of AVDD from its corner's supply to 1.2 V in 1 us while READY is high, and ready_worst_error_lsb is the error that it leaves. CI runs each supplies bench at its worst corner only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - supplies_modes
     - typical
     - bgood_at = 2.5089e-06, bgood_avdd_v = 2.4897, swen_at = 7.751e-06, ready_fall_at = 1.0556e-05, ready_fall_avdd_v = 2.1314, dip_ready_max_v = 8.7435e-05, dip_swen_max_v = 8.7693e-05, dip_vout_max = 3.8813e-06, dip_vout_min = -6.7299e-09, rewake_ready_at = 2.0251e-05, final_vout = 1.0806, bgood_us = 1.5089, pulse_swen_us = 2.651, ready_fall_ns = 556.46, dip_vout_max_mv = 0.0038813, rewake_ready_us = 3.251, final_error_lsb = -0.16154, ready_worst_error_lsb = 5.0393, ready_high_us = 4.5542
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_cold
     - bgood_at = 2.8428e-06, bgood_avdd_v = 2.7641, swen_at = 7.7513e-06, ready_fall_at = 1.0504e-05, ready_fall_avdd_v = 2.0919, dip_ready_max_v = 9.2428e-05, dip_swen_max_v = 9.1913e-05, dip_vout_max = 5.3943e-07, dip_vout_min = -1.0015e-08, rewake_ready_at = 2.0251e-05, final_vout = 1.0806, bgood_us = 1.8428, pulse_swen_us = 2.6513, ready_fall_ns = 504.49, dip_vout_max_mv = 0.00053943, rewake_ready_us = 3.2513, final_error_lsb = -0.15411, ready_worst_error_lsb = 6.2208, ready_high_us = 4.5019
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_hot
     - bgood_at = 3.0752e-06, bgood_avdd_v = 3, swen_at = 7.7512e-06, ready_fall_at = 1.0433e-05, ready_fall_avdd_v = 2.2211, dip_ready_max_v = 8.5599e-05, dip_swen_max_v = 8.5404e-05, dip_vout_max = 0.00029713, dip_vout_min = 2.5834e-07, rewake_ready_at = 2.0501e-05, final_vout = 1.0804, bgood_us = 2.0752, pulse_swen_us = 2.6512, ready_fall_ns = 432.7, dip_vout_max_mv = 0.29713, rewake_ready_us = 3.5012, final_error_lsb = -0.22323, ready_worst_error_lsb = 4.8892, ready_high_us = 4.1802
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - fast_hot
     - bgood_at = 2.485e-06, bgood_avdd_v = 2.6731, swen_at = 7.7509e-06, ready_fall_at = 1.057e-05, ready_fall_avdd_v = 2.2323, dip_ready_max_v = 0.0001473, dip_swen_max_v = 0.00014657, dip_vout_max = 1.6016e-05, dip_vout_min = 6.805e-07, rewake_ready_at = 2.0251e-05, final_vout = 1.0804, bgood_us = 1.485, pulse_swen_us = 2.6509, ready_fall_ns = 569.86, dip_vout_max_mv = 0.016016, rewake_ready_us = 3.2509, final_error_lsb = -0.20762, ready_worst_error_lsb = 5.0765, ready_high_us = 4.5679
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - modes_fall
     - typical
     - avdd_fall=2.1: ready_at = 4.501e-06, avdd_fall=2.1: bgood_fall_at = 5.565e-06, avdd_fall=2.1: bgood_fall_avdd_v = 2.1136, avdd_fall=2.1: ready_fall_at = 5.5654e-06, avdd_fall=2.1: ready_fall_avdd_v = 2.1126, avdd_fall=2.1: ready_us = 3.501, avdd_fall=2.1: bgood_fall_us = 0.56498, avdd_fall=2.1: ready_fall_us = 0.56544, avdd_fall=2.1: ready_worst_error_lsb = 5.1034, avdd_fall=2.1: ready_high_us = 1.0644
     - none
   * - modes_fall
     - slow_cold
     - avdd_fall=1.8: ready_at = 4.7513e-06, avdd_fall=1.8: bgood_fall_at = 5.5038e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.0931, avdd_fall=1.8: ready_fall_at = 5.5046e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.0918, avdd_fall=1.8: ready_us = 3.7513, avdd_fall=1.8: bgood_fall_us = 0.50382, avdd_fall=1.8: ready_fall_us = 0.50457, avdd_fall=1.8: ready_worst_error_lsb = 6.2167, avdd_fall=1.8: ready_high_us = 0.75327
     - none
   * - modes_fall
     - slow_hot
     - avdd_fall=1.8: ready_at = 4.7512e-06, avdd_fall=1.8: bgood_fall_at = 5.432e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.2224, avdd_fall=1.8: ready_fall_at = 5.4327e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.2211, avdd_fall=1.8: ready_us = 3.7512, avdd_fall=1.8: bgood_fall_us = 0.43201, avdd_fall=1.8: ready_fall_us = 0.43273, avdd_fall=1.8: ready_worst_error_lsb = 4.888, avdd_fall=1.8: ready_high_us = 0.6815
     - none
   * - modes_fall
     - fast_hot
     - avdd_fall=2.4: ready_at = 4.5009e-06, avdd_fall=2.4: bgood_fall_at = 5.5772e-06, avdd_fall=2.4: bgood_fall_avdd_v = 2.2147, avdd_fall=2.4: ready_fall_at = 5.5775e-06, avdd_fall=2.4: ready_fall_avdd_v = 2.2139, avdd_fall=2.4: ready_us = 3.5009, avdd_fall=2.4: bgood_fall_us = 0.5772, avdd_fall=2.4: ready_fall_us = 0.57754, avdd_fall=2.4: ready_worst_error_lsb = 5.097, avdd_fall=2.4: ready_high_us = 1.0766
     - none
   * - modes_codes
     - slow_cold
     - bgood_at = 2.2642e-06, swen_at = 4.7513e-06, ready_at = 5.7513e-06, vfb_at_swen = 1.0802, vout_at_ready = 1.0806, bgood_us = 0.26422, swen_us = 2.7513, ready_us = 3.7513, ready_error_lsb = -0.15411, ready_worst_error_lsb = 0.15415, ready_high_us = 0.74871
     - modes_codes_switch met on the schematic; modes_codes_ready met on the schematic
   * - modes_pulse
     - slow_cold
     - ready_at = 4.7513e-06, pulse_ready_at = 5.0017e-06, pulse_swen_fall_at = 5.0017e-06, pulse_vout_end = 4.9225e-05, rewake_swen_at = 8.0013e-06, rewake_ready_at = 9.0013e-06, vout_at_rewake = 1.0806, ready_us = 3.7513, pulse_ready_ns = 1.689, pulse_swen_ns = 1.693, pulse_vout_mv = 0.049225, rewake_swen_us = 2.7013, rewake_ready_us = 3.7013, rewake_error_lsb = -0.15411, ready_worst_error_lsb = 0.15415, ready_high_us = 0.74911
     - modes_pulse_ready met on the schematic; modes_pulse_vout met on the schematic; modes_pulse_rewake met on the schematic; modes_pulse_ready_error met on the schematic
   * - supplies_clock
     - slow_cold
     - ready_first_at = 4.7513e-06, stopped_ready_min_v = 1.08, stopped_vout = 1.0806, ready_fall_at = 6.5045e-06, bgood_fall_at = 6.5037e-06, bgood_back_at = 1.0991e-05, ready_back_at = 1.4251e-05, vout_at_ready = 1.0806, stopped_error_lsb = -0.15411, ready_fall_us = 0.50448, ready_count_us = 3.2598, ready_back_error_lsb = -0.15411
     - clock_stopped_ready met on the schematic; clock_stopped_error met on the schematic; clock_ready_count met on the schematic; clock_ready_error met on the schematic
   * - ready_dc
     - typical
     - error_vdd_lsb = -0.10687, rise_trip_v = 2.6138, error_3v_lsb = -0.12602, fall_trip_v = 2.5, error_at_fall_lsb = -0.2496
     - none
   * - ready_dc
     - slow_cold
     - error_vdd_lsb = -0.099606, rise_trip_v = 2.5739, error_3v_lsb = -0.099606, fall_trip_v = 2.49, error_at_fall_lsb = -0.26768
     - none
   * - ready_dc
     - slow_hot
     - error_vdd_lsb = -0.16937, rise_trip_v = 2.7836, error_3v_lsb = -0.16937, fall_trip_v = 2.61, error_at_fall_lsb = -0.27875
     - none
   * - ready_dc
     - fast_hot
     - error_vdd_lsb = -0.15301, rise_trip_v = 2.7736, error_3v_lsb = -0.19605, fall_trip_v = 2.58, error_at_fall_lsb = -0.28042
     - none
   * - supplies_ramp
     - typical
     - bgood_avdd_v = 2.659, headroom_avdd_v = 2.3248, margin_v = 0.33417, ready_worst_error_lsb = 0.073827, code_error_lsb = -0.24902
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_cold
     - bgood_avdd_v = 2.6153, headroom_avdd_v = 2.3945, margin_v = 0.22089, ready_worst_error_lsb = 0.097684, code_error_lsb = -0.2125
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_hot
     - bgood_avdd_v = 2.8351, headroom_avdd_v = 2.39, margin_v = 0.44508, ready_worst_error_lsb = 0.043853, code_error_lsb = -0.30994
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - fast_hot
     - bgood_avdd_v = 2.8071, headroom_avdd_v = 2.2641, margin_v = 0.543, ready_worst_error_lsb = 0.039912, code_error_lsb = -0.34247
     - ramp_ready_error met on the schematic
   * - supplies_dvdd_absent
     - typical
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.95402e-06, timestep = 6.25e-20: trouble with node "vrefh", tran simulation(s) aborted and 1 more; see build/signoff/crossings/supplies_dvdd_absent.typical/spec/supplies_dvdd_absent/typical/run.log
     - none
   * - supplies_dvdd_absent
     - slow_cold
     - en_max_v = 0.19976, swen_max_v = 0.024503, vout_abs_max = 0.00018208, isum_avg = 1.6056e-08, vout_max_mv = 0.18208, iavdd_na = 16.056
     - none
   * - supplies_dvdd_absent
     - slow_hot
     - en_max_v = 0.17016, swen_max_v = 0.016899, vout_abs_max = 0.00015347, isum_avg = 7.5418e-08, vout_max_mv = 0.15347, iavdd_na = 75.418
     - none
   * - supplies_dvdd_absent
     - fast_hot
     - en_max_v = 0.17491, swen_max_v = 0.013819, vout_abs_max = 0.00014219, isum_avg = 9.2398e-08, vout_max_mv = 0.14219, iavdd_na = 92.398
     - none
   * - wake
     - slow_cold
     - clk_phase=0.0: bgood_at = 2.2636e-06, clk_phase=0.0: swen_at = 4.7513e-06, clk_phase=0.0: ready_at = 5.7513e-06, clk_phase=0.0: vfb_at_swen = 1.0806, clk_phase=0.0: vout_at_ready = 1.0806, clk_phase=0.0: bgood_us = 0.26358, clk_phase=0.0: swen_us = 2.7513, clk_phase=0.0: ready_us = 3.7513, clk_phase=0.0: ready_error_lsb = -0.15411, clk_phase=0.0: wake_final_error_lsb = -0.15415, clk_phase=0.0: wake_us = 3.0435, clk_phase=0.0: ready_settled_error_lsb = 0.00010423, clk_phase=0.0: refh_charge_wake_pc = 29.491, clk_phase=0.0: refh_peak_wake_ma = 0.069315, clk_phase=0.0: refl_charge_wake_pc = -29.032, clk_phase=0.0: refl_peak_wake_ma = 0.021192, clk_phase=0.0: temp=-40: bgood_at = 2.2636e-06, clk_phase=0.0: temp=-40: swen_at = 4.7513e-06, clk_phase=0.0: temp=-40: ready_at = 5.7513e-06, clk_phase=0.0: temp=-40: vfb_at_swen = 1.0806, clk_phase=0.0: temp=-40: vout_at_ready = 1.0806, clk_phase=0.0: temp=-40: bgood_us = 0.26358, clk_phase=0.0: temp=-40: swen_us = 2.7513, clk_phase=0.0: temp=-40: ready_us = 3.7513, clk_phase=0.0: temp=-40: ready_error_lsb = -0.15411, clk_phase=0.0: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=0.0: temp=-40: wake_us = 3.0435, clk_phase=0.0: temp=-40: ready_settled_error_lsb = 0.00010423, clk_phase=0.0: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=0.0: temp=-40: refh_peak_wake_ma = 0.069315, clk_phase=0.0: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=0.0: temp=-40: refl_peak_wake_ma = 0.021192
     - wake met on the schematic; wake_stretch met on the schematic; wake_ready met on the schematic; wake_fast_cold met on the schematic
   * - wake
     - slow_cold
     - clk_phase=62.5n: bgood_at = 2.2635e-06, clk_phase=62.5n: swen_at = 4.5638e-06, clk_phase=62.5n: ready_at = 5.5638e-06, clk_phase=62.5n: vfb_at_swen = 1.0806, clk_phase=62.5n: vout_at_ready = 1.0806, clk_phase=62.5n: bgood_us = 0.26349, clk_phase=62.5n: swen_us = 2.5638, clk_phase=62.5n: ready_us = 3.5638, clk_phase=62.5n: ready_error_lsb = -0.15411, clk_phase=62.5n: wake_final_error_lsb = -0.15415, clk_phase=62.5n: wake_us = 2.856, clk_phase=62.5n: ready_settled_error_lsb = 0.00010432, clk_phase=62.5n: refh_charge_wake_pc = 29.491, clk_phase=62.5n: refh_peak_wake_ma = 0.067947, clk_phase=62.5n: refl_charge_wake_pc = -29.032, clk_phase=62.5n: refl_peak_wake_ma = 0.021186, clk_phase=62.5n: temp=-40: bgood_at = 2.2635e-06, clk_phase=62.5n: temp=-40: swen_at = 4.5638e-06, clk_phase=62.5n: temp=-40: ready_at = 5.5638e-06, clk_phase=62.5n: temp=-40: vfb_at_swen = 1.0806, clk_phase=62.5n: temp=-40: vout_at_ready = 1.0806, clk_phase=62.5n: temp=-40: bgood_us = 0.26349, clk_phase=62.5n: temp=-40: swen_us = 2.5638, clk_phase=62.5n: temp=-40: ready_us = 3.5638, clk_phase=62.5n: temp=-40: ready_error_lsb = -0.15411, clk_phase=62.5n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=62.5n: temp=-40: wake_us = 2.856, clk_phase=62.5n: temp=-40: ready_settled_error_lsb = 0.00010432, clk_phase=62.5n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=62.5n: temp=-40: refh_peak_wake_ma = 0.067947, clk_phase=62.5n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=62.5n: temp=-40: refl_peak_wake_ma = 0.021186
     - wake met on the schematic; wake_stretch met on the schematic; wake_ready met on the schematic; wake_fast_cold met on the schematic
   * - wake
     - slow_cold
     - clk_phase=125n: bgood_at = 2.2636e-06, clk_phase=125n: swen_at = 4.6263e-06, clk_phase=125n: ready_at = 5.6263e-06, clk_phase=125n: vfb_at_swen = 1.0806, clk_phase=125n: vout_at_ready = 1.0806, clk_phase=125n: bgood_us = 0.26359, clk_phase=125n: swen_us = 2.6263, clk_phase=125n: ready_us = 3.6263, clk_phase=125n: ready_error_lsb = -0.15411, clk_phase=125n: wake_final_error_lsb = -0.15415, clk_phase=125n: wake_us = 2.9185, clk_phase=125n: ready_settled_error_lsb = 0.00010423, clk_phase=125n: refh_charge_wake_pc = 29.491, clk_phase=125n: refh_peak_wake_ma = 0.068137, clk_phase=125n: refl_charge_wake_pc = -29.032, clk_phase=125n: refl_peak_wake_ma = 0.021194, clk_phase=125n: temp=-40: bgood_at = 2.2636e-06, clk_phase=125n: temp=-40: swen_at = 4.6263e-06, clk_phase=125n: temp=-40: ready_at = 5.6263e-06, clk_phase=125n: temp=-40: vfb_at_swen = 1.0806, clk_phase=125n: temp=-40: vout_at_ready = 1.0806, clk_phase=125n: temp=-40: bgood_us = 0.26359, clk_phase=125n: temp=-40: swen_us = 2.6263, clk_phase=125n: temp=-40: ready_us = 3.6263, clk_phase=125n: temp=-40: ready_error_lsb = -0.15411, clk_phase=125n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=125n: temp=-40: wake_us = 2.9185, clk_phase=125n: temp=-40: ready_settled_error_lsb = 0.00010423, clk_phase=125n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=125n: temp=-40: refh_peak_wake_ma = 0.068137, clk_phase=125n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=125n: temp=-40: refl_peak_wake_ma = 0.021194
     - wake met on the schematic; wake_stretch met on the schematic; wake_ready met on the schematic; wake_fast_cold met on the schematic
   * - wake
     - slow_cold
     - clk_phase=187.5n: bgood_at = 2.2635e-06, clk_phase=187.5n: swen_at = 4.6888e-06, clk_phase=187.5n: ready_at = 5.6888e-06, clk_phase=187.5n: vfb_at_swen = 1.0806, clk_phase=187.5n: vout_at_ready = 1.0806, clk_phase=187.5n: bgood_us = 0.26348, clk_phase=187.5n: swen_us = 2.6888, clk_phase=187.5n: ready_us = 3.6888, clk_phase=187.5n: ready_error_lsb = -0.15411, clk_phase=187.5n: wake_final_error_lsb = -0.15415, clk_phase=187.5n: wake_us = 2.981, clk_phase=187.5n: ready_settled_error_lsb = 0.00010408, clk_phase=187.5n: refh_charge_wake_pc = 29.491, clk_phase=187.5n: refh_peak_wake_ma = 0.067921, clk_phase=187.5n: refl_charge_wake_pc = -29.032, clk_phase=187.5n: refl_peak_wake_ma = 0.021193, clk_phase=187.5n: temp=-40: bgood_at = 2.2635e-06, clk_phase=187.5n: temp=-40: swen_at = 4.6888e-06, clk_phase=187.5n: temp=-40: ready_at = 5.6888e-06, clk_phase=187.5n: temp=-40: vfb_at_swen = 1.0806, clk_phase=187.5n: temp=-40: vout_at_ready = 1.0806, clk_phase=187.5n: temp=-40: bgood_us = 0.26348, clk_phase=187.5n: temp=-40: swen_us = 2.6888, clk_phase=187.5n: temp=-40: ready_us = 3.6888, clk_phase=187.5n: temp=-40: ready_error_lsb = -0.15411, clk_phase=187.5n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=187.5n: temp=-40: wake_us = 2.981, clk_phase=187.5n: temp=-40: ready_settled_error_lsb = 0.00010408, clk_phase=187.5n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=187.5n: temp=-40: refh_peak_wake_ma = 0.067921, clk_phase=187.5n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=187.5n: temp=-40: refl_peak_wake_ma = 0.021193
     - wake met on the schematic; wake_stretch met on the schematic; wake_ready met on the schematic; wake_fast_cold met on the schematic

Runs that failed: supplies_dvdd_absent at typical.

Rows missed: supplies_modes at typical: modes_ready_error; supplies_modes at slow_cold: modes_ready_error; supplies_modes at slow_hot: modes_ready_error; supplies_modes at fast_hot: modes_ready_error.
