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
     - bgood_at = 2.3872e-06, bgood_avdd_v = 2.2889, swen_at = 7.751e-06, ready_fall_at = 1.0497e-05, ready_fall_avdd_v = 2.256, dip_ready_max_v = 8.8382e-05, dip_swen_max_v = 8.8434e-05, dip_vout_max = 6.4585e-07, dip_vout_min = -6.6956e-09, rewake_ready_at = 2.0251e-05, final_vout = 1.0806, bgood_us = 1.3872, pulse_swen_us = 2.651, ready_fall_ns = 497.14, dip_vout_max_mv = 0.00064585, rewake_ready_us = 3.251, final_error_lsb = -0.16154, ready_worst_error_lsb = 4.8302, ready_high_us = 4.4951
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_cold
     - bgood_at = 2.7458e-06, bgood_avdd_v = 2.6187, swen_at = 7.7513e-06, ready_fall_at = 1.0418e-05, ready_fall_avdd_v = 2.2477, dip_ready_max_v = 9.1483e-05, dip_swen_max_v = 9.1002e-05, dip_vout_max = 7.3619e-08, dip_vout_min = -4.8083e-08, rewake_ready_at = 2.0251e-05, final_vout = 1.0806, bgood_us = 1.7458, pulse_swen_us = 2.6513, ready_fall_ns = 417.95, dip_vout_max_mv = 7.3619e-05, rewake_ready_us = 3.2513, final_error_lsb = -0.15411, ready_worst_error_lsb = 4.7959, ready_high_us = 4.4154
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_hot
     - bgood_at = 2.9713e-06, bgood_avdd_v = 2.957, swen_at = 7.7512e-06, ready_fall_at = 1.0353e-05, ready_fall_avdd_v = 2.3649, dip_ready_max_v = 8.5611e-05, dip_swen_max_v = 8.5417e-05, dip_vout_max = 7.4972e-05, dip_vout_min = 2.5834e-07, rewake_ready_at = 2.0501e-05, final_vout = 1.0804, bgood_us = 1.9713, pulse_swen_us = 2.6512, ready_fall_ns = 352.85, dip_vout_max_mv = 0.074972, rewake_ready_us = 3.5012, final_error_lsb = -0.22323, ready_worst_error_lsb = 4.5198, ready_high_us = 4.1004
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - fast_hot
     - bgood_at = 2.4219e-06, bgood_avdd_v = 2.5594, swen_at = 7.5009e-06, ready_fall_at = 1.0517e-05, ready_fall_avdd_v = 2.3583, dip_ready_max_v = 0.00014761, dip_swen_max_v = 0.00014685, dip_vout_max = 4.8169e-06, dip_vout_min = 6.805e-07, rewake_ready_at = 2.0251e-05, final_vout = 1.0804, bgood_us = 1.4219, pulse_swen_us = 2.4009, ready_fall_ns = 517.36, dip_vout_max_mv = 0.0048169, rewake_ready_us = 3.2509, final_error_lsb = -0.20762, ready_worst_error_lsb = 4.9727, ready_high_us = 4.7654
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - modes_fall
     - typical
     - avdd_fall=2.1: ready_at = 4.501e-06, avdd_fall=2.1: bgood_fall_at = 5.4968e-06, avdd_fall=2.1: bgood_fall_avdd_v = 2.2568, avdd_fall=2.1: ready_fall_at = 5.4972e-06, avdd_fall=2.1: ready_fall_avdd_v = 2.2559, avdd_fall=2.1: ready_us = 3.501, avdd_fall=2.1: bgood_fall_us = 0.49676, avdd_fall=2.1: ready_fall_us = 0.4972, avdd_fall=2.1: ready_worst_error_lsb = 4.8299, avdd_fall=2.1: ready_high_us = 0.99615
     - none
   * - modes_fall
     - slow_cold
     - avdd_fall=1.8: ready_at = 4.5013e-06, avdd_fall=1.8: bgood_fall_at = 5.4172e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.249, avdd_fall=1.8: ready_fall_at = 5.4179e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.2477, avdd_fall=1.8: ready_us = 3.5013, avdd_fall=1.8: bgood_fall_us = 0.41721, avdd_fall=1.8: ready_fall_us = 0.41794, avdd_fall=1.8: ready_worst_error_lsb = 4.7938, avdd_fall=1.8: ready_high_us = 0.91665
     - none
   * - modes_fall
     - slow_hot
     - avdd_fall=1.8: ready_at = 4.5012e-06, avdd_fall=1.8: bgood_fall_at = 5.3522e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.3661, avdd_fall=1.8: ready_fall_at = 5.3529e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.3647, avdd_fall=1.8: ready_us = 3.5012, avdd_fall=1.8: bgood_fall_us = 0.35219, avdd_fall=1.8: ready_fall_us = 0.35293, avdd_fall=1.8: ready_worst_error_lsb = 4.5192, avdd_fall=1.8: ready_high_us = 0.85171
     - none
   * - modes_fall
     - fast_hot
     - avdd_fall=2.4: ready_at = 4.5009e-06, avdd_fall=2.4: bgood_fall_at = 5.5235e-06, avdd_fall=2.4: bgood_fall_avdd_v = 2.3436, avdd_fall=2.4: ready_fall_at = 5.5238e-06, avdd_fall=2.4: ready_fall_avdd_v = 2.3428, avdd_fall=2.4: ready_us = 3.5009, avdd_fall=2.4: bgood_fall_us = 0.5235, avdd_fall=2.4: ready_fall_us = 0.52384, avdd_fall=2.4: ready_worst_error_lsb = 4.9828, avdd_fall=2.4: ready_high_us = 1.0229
     - none
   * - modes_codes
     - slow_cold
     - bgood_at = 2.1788e-06, swen_at = 4.5013e-06, ready_at = 5.5013e-06, vfb_at_swen = 1.0687, vout_at_ready = 1.0806, bgood_us = 0.17881, swen_us = 2.5013, ready_us = 3.5013, ready_error_lsb = -0.15437, ready_worst_error_lsb = 0.15444, ready_high_us = 0.99872
     - modes_codes_switch met on the schematic; modes_codes_ready met on the schematic
   * - modes_pulse
     - slow_cold
     - ready_at = 4.5013e-06, pulse_ready_at = 5.0017e-06, pulse_swen_fall_at = 5.0017e-06, pulse_vout_end = 4.9161e-05, rewake_swen_at = 7.7513e-06, rewake_ready_at = 8.7513e-06, vout_at_rewake = 1.0806, ready_us = 3.5013, pulse_ready_ns = 1.69, pulse_swen_ns = 1.694, pulse_vout_mv = 0.049161, rewake_swen_us = 2.4513, rewake_ready_us = 3.4513, rewake_error_lsb = -0.15411, ready_worst_error_lsb = 0.15416, ready_high_us = 1.2491
     - modes_pulse_ready met on the schematic; modes_pulse_vout met on the schematic; modes_pulse_rewake met on the schematic; modes_pulse_ready_error met on the schematic
   * - supplies_clock
     - slow_cold
     - ready_first_at = 4.5013e-06, stopped_ready_min_v = 1.08, stopped_vout = 1.0806, ready_fall_at = 6.4179e-06, bgood_fall_at = 6.4172e-06, bgood_back_at = 1.0905e-05, ready_back_at = 1.4251e-05, vout_at_ready = 1.0806, stopped_error_lsb = -0.15411, ready_fall_us = 0.41794, ready_count_us = 3.346, ready_back_error_lsb = -0.15411
     - clock_stopped_ready met on the schematic; clock_stopped_error met on the schematic; clock_ready_count met on the schematic; clock_ready_error met on the schematic
   * - ready_dc
     - typical
     - ngspice: Too few parameters for subcircuit type "pulvid_dac" (instance: xxdut), Simulation interrupted due to error! and 1 more; see build/signoff/crossings/ready_dc.typical/spec/ready_dc/typical/run.log
     - none
   * - ready_dc
     - slow_cold
     - ngspice: Too few parameters for subcircuit type "pulvid_dac" (instance: xxdut), Simulation interrupted due to error! and 1 more; see build/signoff/crossings/ready_dc.slow_cold/spec/ready_dc/slow_cold/run.log
     - none
   * - ready_dc
     - slow_hot
     - ngspice: Too few parameters for subcircuit type "pulvid_dac" (instance: xxdut), Simulation interrupted due to error! and 1 more; see build/signoff/crossings/ready_dc.slow_hot/spec/ready_dc/slow_hot/run.log
     - none
   * - ready_dc
     - fast_hot
     - ngspice: Too few parameters for subcircuit type "pulvid_dac" (instance: xxdut), Simulation interrupted due to error! and 1 more; see build/signoff/crossings/ready_dc.fast_hot/spec/ready_dc/fast_hot/run.log
     - none
   * - supplies_ramp
     - typical
     - bgood_avdd_v = 2.6451, headroom_avdd_v = 2.3248, margin_v = 0.32031, ready_worst_error_lsb = 0.076438, code_error_lsb = -0.24902
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_cold
     - bgood_avdd_v = 2.6, headroom_avdd_v = 2.391, margin_v = 0.20897, ready_worst_error_lsb = 0.10724, code_error_lsb = -0.2125
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_hot
     - bgood_avdd_v = 2.8186, headroom_avdd_v = 2.3902, margin_v = 0.42841, ready_worst_error_lsb = 0.047467, code_error_lsb = -0.30994
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - fast_hot
     - bgood_avdd_v = 2.7949, headroom_avdd_v = 2.26, margin_v = 0.53497, ready_worst_error_lsb = 0.042939, code_error_lsb = -0.34247
     - ramp_ready_error met on the schematic
   * - supplies_dvdd_absent
     - typical
     - en_max_v = 0.19312, swen_max_v = 0.01998, vout_abs_max = 0.00015889, isum_avg = 2.6684e-08, vout_max_mv = 0.15889, iavdd_na = 26.684
     - none
   * - supplies_dvdd_absent
     - slow_cold
     - en_max_v = 0.19975, swen_max_v = 0.024503, vout_abs_max = 0.000182, isum_avg = 1.6056e-08, vout_max_mv = 0.182, iavdd_na = 16.056
     - none
   * - supplies_dvdd_absent
     - slow_hot
     - en_max_v = 0.17017, swen_max_v = 0.016899, vout_abs_max = 0.00015347, isum_avg = 7.5418e-08, vout_max_mv = 0.15347, iavdd_na = 75.418
     - none
   * - supplies_dvdd_absent
     - fast_hot
     - en_max_v = 0.17491, swen_max_v = 0.013819, vout_abs_max = 0.00014219, isum_avg = 9.2397e-08, vout_max_mv = 0.14219, iavdd_na = 92.397
     - none
   * - wake
     - slow_cold
     - clk_phase=0.0: bgood_at = 2.1781e-06, clk_phase=0.0: swen_at = 4.5013e-06, clk_phase=0.0: ready_at = 5.5013e-06, clk_phase=0.0: vfb_at_swen = 1.0806, clk_phase=0.0: vout_at_ready = 1.0806, clk_phase=0.0: bgood_us = 0.17808, clk_phase=0.0: swen_us = 2.5013, clk_phase=0.0: ready_us = 3.5013, clk_phase=0.0: ready_error_lsb = -0.15411, clk_phase=0.0: wake_final_error_lsb = -0.15415, clk_phase=0.0: wake_us = 2.7934, clk_phase=0.0: ready_settled_error_lsb = 0.00010432, clk_phase=0.0: refh_charge_wake_pc = 29.491, clk_phase=0.0: refh_peak_wake_ma = 0.069315, clk_phase=0.0: refl_charge_wake_pc = -29.032, clk_phase=0.0: refl_peak_wake_ma = 0.021192, clk_phase=62.5n: bgood_at = 2.178e-06, clk_phase=62.5n: swen_at = 4.5638e-06, clk_phase=62.5n: ready_at = 5.5638e-06, clk_phase=62.5n: vfb_at_swen = 1.0806, clk_phase=62.5n: vout_at_ready = 1.0806, clk_phase=62.5n: bgood_us = 0.17799, clk_phase=62.5n: swen_us = 2.5638, clk_phase=62.5n: ready_us = 3.5638, clk_phase=62.5n: ready_error_lsb = -0.15411, clk_phase=62.5n: wake_final_error_lsb = -0.15415, clk_phase=62.5n: wake_us = 2.856, clk_phase=62.5n: ready_settled_error_lsb = 0.00010426, clk_phase=62.5n: refh_charge_wake_pc = 29.491, clk_phase=62.5n: refh_peak_wake_ma = 0.067948, clk_phase=62.5n: refl_charge_wake_pc = -29.032, clk_phase=62.5n: refl_peak_wake_ma = 0.021186, clk_phase=125n: bgood_at = 2.1781e-06, clk_phase=125n: swen_at = 4.6263e-06, clk_phase=125n: ready_at = 5.6263e-06, clk_phase=125n: vfb_at_swen = 1.0806, clk_phase=125n: vout_at_ready = 1.0806, clk_phase=125n: bgood_us = 0.17806, clk_phase=125n: swen_us = 2.6263, clk_phase=125n: ready_us = 3.6263, clk_phase=125n: ready_error_lsb = -0.15411, clk_phase=125n: wake_final_error_lsb = -0.15415, clk_phase=125n: wake_us = 2.9184, clk_phase=125n: ready_settled_error_lsb = 0.00010433, clk_phase=125n: refh_charge_wake_pc = 29.491, clk_phase=125n: refh_peak_wake_ma = 0.068136, clk_phase=125n: refl_charge_wake_pc = -29.032, clk_phase=125n: refl_peak_wake_ma = 0.021195, clk_phase=187.5n: bgood_at = 2.178e-06, clk_phase=187.5n: swen_at = 4.4388e-06, clk_phase=187.5n: ready_at = 5.4388e-06, clk_phase=187.5n: vfb_at_swen = 1.0806, clk_phase=187.5n: vout_at_ready = 1.0806, clk_phase=187.5n: bgood_us = 0.178, clk_phase=187.5n: swen_us = 2.4388, clk_phase=187.5n: ready_us = 3.4388, clk_phase=187.5n: ready_error_lsb = -0.15411, clk_phase=187.5n: wake_final_error_lsb = -0.15415, clk_phase=187.5n: wake_us = 2.731, clk_phase=187.5n: ready_settled_error_lsb = 0.0001041, clk_phase=187.5n: refh_charge_wake_pc = 29.491, clk_phase=187.5n: refh_peak_wake_ma = 0.067922, clk_phase=187.5n: refl_charge_wake_pc = -29.032, clk_phase=187.5n: refl_peak_wake_ma = 0.021193, clk_phase=0.0: temp=-40: bgood_at = 2.1781e-06, clk_phase=0.0: temp=-40: swen_at = 4.5013e-06, clk_phase=0.0: temp=-40: ready_at = 5.5013e-06, clk_phase=0.0: temp=-40: vfb_at_swen = 1.0806, clk_phase=0.0: temp=-40: vout_at_ready = 1.0806, clk_phase=0.0: temp=-40: bgood_us = 0.17808, clk_phase=0.0: temp=-40: swen_us = 2.5013, clk_phase=0.0: temp=-40: ready_us = 3.5013, clk_phase=0.0: temp=-40: ready_error_lsb = -0.15411, clk_phase=0.0: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=0.0: temp=-40: wake_us = 2.7934, clk_phase=0.0: temp=-40: ready_settled_error_lsb = 0.00010432, clk_phase=0.0: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=0.0: temp=-40: refh_peak_wake_ma = 0.069315, clk_phase=0.0: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=0.0: temp=-40: refl_peak_wake_ma = 0.021192, clk_phase=62.5n: temp=-40: bgood_at = 2.178e-06, clk_phase=62.5n: temp=-40: swen_at = 4.5638e-06, clk_phase=62.5n: temp=-40: ready_at = 5.5638e-06, clk_phase=62.5n: temp=-40: vfb_at_swen = 1.0806, clk_phase=62.5n: temp=-40: vout_at_ready = 1.0806, clk_phase=62.5n: temp=-40: bgood_us = 0.17799, clk_phase=62.5n: temp=-40: swen_us = 2.5638, clk_phase=62.5n: temp=-40: ready_us = 3.5638, clk_phase=62.5n: temp=-40: ready_error_lsb = -0.15411, clk_phase=62.5n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=62.5n: temp=-40: wake_us = 2.856, clk_phase=62.5n: temp=-40: ready_settled_error_lsb = 0.00010426, clk_phase=62.5n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=62.5n: temp=-40: refh_peak_wake_ma = 0.067948, clk_phase=62.5n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=62.5n: temp=-40: refl_peak_wake_ma = 0.021186, clk_phase=125n: temp=-40: bgood_at = 2.1781e-06, clk_phase=125n: temp=-40: swen_at = 4.6263e-06, clk_phase=125n: temp=-40: ready_at = 5.6263e-06, clk_phase=125n: temp=-40: vfb_at_swen = 1.0806, clk_phase=125n: temp=-40: vout_at_ready = 1.0806, clk_phase=125n: temp=-40: bgood_us = 0.17806, clk_phase=125n: temp=-40: swen_us = 2.6263, clk_phase=125n: temp=-40: ready_us = 3.6263, clk_phase=125n: temp=-40: ready_error_lsb = -0.15411, clk_phase=125n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=125n: temp=-40: wake_us = 2.9184, clk_phase=125n: temp=-40: ready_settled_error_lsb = 0.00010433, clk_phase=125n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=125n: temp=-40: refh_peak_wake_ma = 0.068136, clk_phase=125n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=125n: temp=-40: refl_peak_wake_ma = 0.021195, clk_phase=187.5n: temp=-40: bgood_at = 2.178e-06, clk_phase=187.5n: temp=-40: swen_at = 4.4388e-06, clk_phase=187.5n: temp=-40: ready_at = 5.4388e-06, clk_phase=187.5n: temp=-40: vfb_at_swen = 1.0806, clk_phase=187.5n: temp=-40: vout_at_ready = 1.0806, clk_phase=187.5n: temp=-40: bgood_us = 0.178, clk_phase=187.5n: temp=-40: swen_us = 2.4388, clk_phase=187.5n: temp=-40: ready_us = 3.4388, clk_phase=187.5n: temp=-40: ready_error_lsb = -0.15411, clk_phase=187.5n: temp=-40: wake_final_error_lsb = -0.15415, clk_phase=187.5n: temp=-40: wake_us = 2.731, clk_phase=187.5n: temp=-40: ready_settled_error_lsb = 0.0001041, clk_phase=187.5n: temp=-40: refh_charge_wake_pc = 29.491, clk_phase=187.5n: temp=-40: refh_peak_wake_ma = 0.067922, clk_phase=187.5n: temp=-40: refl_charge_wake_pc = -29.032, clk_phase=187.5n: temp=-40: refl_peak_wake_ma = 0.021193
     - wake met on the schematic; wake_stretch met on the schematic; wake_ready met on the schematic; wake_fast_cold met on the schematic

Runs that failed: ready_dc at typical; ready_dc at slow_cold; ready_dc at slow_hot; ready_dc at fast_hot.

Rows missed: supplies_modes at typical: modes_ready_error; supplies_modes at slow_cold: modes_ready_error; supplies_modes at slow_hot: modes_ready_error; supplies_modes at fast_hot: modes_ready_error.
