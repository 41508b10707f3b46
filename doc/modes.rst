Mode changes at every corner
============================

The supplies benches at the four corners and the wake-up at four clock phases against the release of PD at slow_cold, run by make modes, nominal devices, schematic blocks with the extracted core. CI runs each supplies bench at its worst corner only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - supplies_modes
     - typical
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.19427e-06, timestep = 6.25e-21: trouble with node "vrefh", tran simulation(s) aborted and 1 more; see build/signoff/crossings/supplies_modes.typical/spec/supplies_modes/typical/run.log
     - pulse_count not measured; dip_ready not measured; dip_switch not measured; dip_vout not measured; modes_ready_error not measured
   * - supplies_modes
     - slow_cold
     - bgood_at = 2.7381e-06, bgood_avdd_v = 2.6071, swen_at = 7.5013e-06, dip_ready_max_v = 9.082e-05, dip_swen_max_v = 9.035e-05, dip_vout_max = 6.4896e-12, dip_vout_min = -4.7142e-08, rewake_ready_at = 2.0251e-05, final_vout = 1.0803, bgood_us = 1.7381, pulse_swen_us = 2.4013, dip_vout_max_mv = 4.7142e-05, rewake_ready_us = 3.2513, final_error_lsb = -0.24218, ready_worst_error_lsb = 0.24211, ready_high_us = 4.2462, excluded_error_lsb = 4.9792
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error met on the schematic
   * - supplies_modes
     - slow_hot
     - bgood_at = 2.971e-06, bgood_avdd_v = 2.9565, swen_at = 7.7512e-06, dip_ready_max_v = 8.5606e-05, dip_swen_max_v = 8.542e-05, dip_vout_max = 7.5194e-05, dip_vout_min = 2.6391e-07, rewake_ready_at = 2.0501e-05, final_vout = 1.0798, bgood_us = 1.971, pulse_swen_us = 2.6512, dip_vout_max_mv = 0.075194, rewake_ready_us = 3.5012, final_error_lsb = -0.36454, ready_worst_error_lsb = 0.37783, ready_high_us = 3.7459, excluded_error_lsb = 4.7085
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error met on the schematic
   * - supplies_modes
     - fast_hot
     - bgood_at = 2.4217e-06, bgood_avdd_v = 2.5591, swen_at = 7.5009e-06, dip_ready_max_v = 0.00014755, dip_swen_max_v = 0.0001468, dip_vout_max = 5.6177e-06, dip_vout_min = 7.3869e-07, rewake_ready_at = 2.0251e-05, final_vout = 1.0801, bgood_us = 1.4217, pulse_swen_us = 2.4009, dip_vout_max_mv = 0.0056177, rewake_ready_us = 3.2509, final_error_lsb = -0.30029, ready_worst_error_lsb = 0.30029, ready_high_us = 4.2448, excluded_error_lsb = 5.1251
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error met on the schematic
   * - supplies_ramp
     - typical
     - bgood_avdd_v = 2.6451, headroom_avdd_v = 2.3075, margin_v = 0.33761, ready_worst_error_lsb = 0.1258, code_error_lsb = -0.38083
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_cold
     - bgood_avdd_v = 2.6, headroom_avdd_v = 2.4422, margin_v = 0.15776, ready_worst_error_lsb = 0.21382, code_error_lsb = -0.32707
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - slow_hot
     - bgood_avdd_v = 2.8186, headroom_avdd_v = 2.3763, margin_v = 0.44233, ready_worst_error_lsb = 0.073918, code_error_lsb = -0.49663
     - ramp_ready_error met on the schematic
   * - supplies_ramp
     - fast_hot
     - bgood_avdd_v = 2.7949, headroom_avdd_v = 1.8067, margin_v = 0.98826, ready_worst_error_lsb = 0.056816, code_error_lsb = -0.49815
     - ramp_ready_error met on the schematic
   * - supplies_dvdd_absent
     - typical
     - en_max_v = 0.069684, swen_max_v = 0.010104, vout_abs_max = 0.00016018, isum_avg = 2.5516e-08, vout_max_mv = 0.16018, iavdd_na = 25.516
     - none
   * - supplies_dvdd_absent
     - slow_cold
     - en_max_v = 0.074289, swen_max_v = 0.012149, vout_abs_max = 0.00018178, isum_avg = 1.8859e-08, vout_max_mv = 0.18178, iavdd_na = 18.859
     - none
   * - supplies_dvdd_absent
     - slow_hot
     - en_max_v = 0.061506, swen_max_v = 0.0086161, vout_abs_max = 0.0001551, isum_avg = 5.5165e-08, vout_max_mv = 0.1551, iavdd_na = 55.165
     - none
   * - supplies_dvdd_absent
     - fast_hot
     - en_max_v = 0.044963, swen_max_v = 0.0074085, vout_abs_max = 0.00015058, isum_avg = 8.0982e-08, vout_max_mv = 0.15058, iavdd_na = 80.982
     - none
   * - wake
     - slow_cold
     - clk_phase=0.0: bgood_at = 2.1764e-06, clk_phase=0.0: swen_at = 4.5013e-06, clk_phase=0.0: ready_at = 5.5013e-06, clk_phase=0.0: vfb_at_swen = 1.0803, clk_phase=0.0: vout_at_ready = 1.0803, clk_phase=0.0: bgood_us = 0.17637, clk_phase=0.0: swen_us = 2.5013, clk_phase=0.0: ready_us = 3.5013, clk_phase=0.0: ready_error_lsb = -0.24192, clk_phase=0.0: wake_final_error_lsb = -0.24207, clk_phase=0.0: wake_us = 2.7873, clk_phase=0.0: refh_charge_wake_pc = 36.051, clk_phase=0.0: refh_peak_wake_ma = 0.089807, clk_phase=0.0: refl_charge_wake_pc = -35.531, clk_phase=0.0: refl_peak_wake_ma = 0.021142, clk_phase=62.5n: bgood_at = 2.1763e-06, clk_phase=62.5n: swen_at = 4.5638e-06, clk_phase=62.5n: ready_at = 5.5638e-06, clk_phase=62.5n: vfb_at_swen = 1.0803, clk_phase=62.5n: vout_at_ready = 1.0803, clk_phase=62.5n: bgood_us = 0.17635, clk_phase=62.5n: swen_us = 2.5638, clk_phase=62.5n: ready_us = 3.5638, clk_phase=62.5n: ready_error_lsb = -0.24192, clk_phase=62.5n: wake_final_error_lsb = -0.24207, clk_phase=62.5n: wake_us = 2.8497, clk_phase=62.5n: refh_charge_wake_pc = 36.051, clk_phase=62.5n: refh_peak_wake_ma = 0.089464, clk_phase=62.5n: refl_charge_wake_pc = -35.531, clk_phase=62.5n: refl_peak_wake_ma = 0.02114, clk_phase=125n: bgood_at = 2.1764e-06, clk_phase=125n: swen_at = 4.6263e-06, clk_phase=125n: ready_at = 5.6263e-06, clk_phase=125n: vfb_at_swen = 1.0803, clk_phase=125n: vout_at_ready = 1.0803, clk_phase=125n: bgood_us = 0.1764, clk_phase=125n: swen_us = 2.6263, clk_phase=125n: ready_us = 3.6263, clk_phase=125n: ready_error_lsb = -0.24192, clk_phase=125n: wake_final_error_lsb = -0.24207, clk_phase=125n: wake_us = 2.9122, clk_phase=125n: refh_charge_wake_pc = 36.051, clk_phase=125n: refh_peak_wake_ma = 0.089537, clk_phase=125n: refl_charge_wake_pc = -35.531, clk_phase=125n: refl_peak_wake_ma = 0.021125, clk_phase=187.5n: bgood_at = 2.1764e-06, clk_phase=187.5n: swen_at = 4.4388e-06, clk_phase=187.5n: ready_at = 5.4388e-06, clk_phase=187.5n: vfb_at_swen = 1.0803, clk_phase=187.5n: vout_at_ready = 1.0803, clk_phase=187.5n: bgood_us = 0.17641, clk_phase=187.5n: swen_us = 2.4388, clk_phase=187.5n: ready_us = 3.4388, clk_phase=187.5n: ready_error_lsb = -0.24192, clk_phase=187.5n: wake_final_error_lsb = -0.24207, clk_phase=187.5n: wake_us = 2.7241, clk_phase=187.5n: refh_charge_wake_pc = 36.05, clk_phase=187.5n: refh_peak_wake_ma = 0.088861, clk_phase=187.5n: refl_charge_wake_pc = -35.531, clk_phase=187.5n: refl_peak_wake_ma = 0.021125, clk_phase=0.0: temp=-40: bgood_at = 2.1764e-06, clk_phase=0.0: temp=-40: swen_at = 4.5013e-06, clk_phase=0.0: temp=-40: ready_at = 5.5013e-06, clk_phase=0.0: temp=-40: vfb_at_swen = 1.0803, clk_phase=0.0: temp=-40: vout_at_ready = 1.0803, clk_phase=0.0: temp=-40: bgood_us = 0.17637, clk_phase=0.0: temp=-40: swen_us = 2.5013, clk_phase=0.0: temp=-40: ready_us = 3.5013, clk_phase=0.0: temp=-40: ready_error_lsb = -0.24192, clk_phase=0.0: temp=-40: wake_final_error_lsb = -0.24207, clk_phase=0.0: temp=-40: wake_us = 2.7873, clk_phase=0.0: temp=-40: refh_charge_wake_pc = 36.051, clk_phase=0.0: temp=-40: refh_peak_wake_ma = 0.089807, clk_phase=0.0: temp=-40: refl_charge_wake_pc = -35.531, clk_phase=0.0: temp=-40: refl_peak_wake_ma = 0.021142, clk_phase=62.5n: temp=-40: bgood_at = 2.1763e-06, clk_phase=62.5n: temp=-40: swen_at = 4.5638e-06, clk_phase=62.5n: temp=-40: ready_at = 5.5638e-06, clk_phase=62.5n: temp=-40: vfb_at_swen = 1.0803, clk_phase=62.5n: temp=-40: vout_at_ready = 1.0803, clk_phase=62.5n: temp=-40: bgood_us = 0.17635, clk_phase=62.5n: temp=-40: swen_us = 2.5638, clk_phase=62.5n: temp=-40: ready_us = 3.5638, clk_phase=62.5n: temp=-40: ready_error_lsb = -0.24192, clk_phase=62.5n: temp=-40: wake_final_error_lsb = -0.24207, clk_phase=62.5n: temp=-40: wake_us = 2.8497, clk_phase=62.5n: temp=-40: refh_charge_wake_pc = 36.051, clk_phase=62.5n: temp=-40: refh_peak_wake_ma = 0.089464, clk_phase=62.5n: temp=-40: refl_charge_wake_pc = -35.531, clk_phase=62.5n: temp=-40: refl_peak_wake_ma = 0.02114, clk_phase=125n: temp=-40: bgood_at = 2.1764e-06, clk_phase=125n: temp=-40: swen_at = 4.6263e-06, clk_phase=125n: temp=-40: ready_at = 5.6263e-06, clk_phase=125n: temp=-40: vfb_at_swen = 1.0803, clk_phase=125n: temp=-40: vout_at_ready = 1.0803, clk_phase=125n: temp=-40: bgood_us = 0.1764, clk_phase=125n: temp=-40: swen_us = 2.6263, clk_phase=125n: temp=-40: ready_us = 3.6263, clk_phase=125n: temp=-40: ready_error_lsb = -0.24192, clk_phase=125n: temp=-40: wake_final_error_lsb = -0.24207, clk_phase=125n: temp=-40: wake_us = 2.9122, clk_phase=125n: temp=-40: refh_charge_wake_pc = 36.051, clk_phase=125n: temp=-40: refh_peak_wake_ma = 0.089537, clk_phase=125n: temp=-40: refl_charge_wake_pc = -35.531, clk_phase=125n: temp=-40: refl_peak_wake_ma = 0.021125, clk_phase=187.5n: temp=-40: bgood_at = 2.1764e-06, clk_phase=187.5n: temp=-40: swen_at = 4.4388e-06, clk_phase=187.5n: temp=-40: ready_at = 5.4388e-06, clk_phase=187.5n: temp=-40: vfb_at_swen = 1.0803, clk_phase=187.5n: temp=-40: vout_at_ready = 1.0803, clk_phase=187.5n: temp=-40: bgood_us = 0.17641, clk_phase=187.5n: temp=-40: swen_us = 2.4388, clk_phase=187.5n: temp=-40: ready_us = 3.4388, clk_phase=187.5n: temp=-40: ready_error_lsb = -0.24192, clk_phase=187.5n: temp=-40: wake_final_error_lsb = -0.24207, clk_phase=187.5n: temp=-40: wake_us = 2.7241, clk_phase=187.5n: temp=-40: refh_charge_wake_pc = 36.05, clk_phase=187.5n: temp=-40: refh_peak_wake_ma = 0.088861, clk_phase=187.5n: temp=-40: refl_charge_wake_pc = -35.531, clk_phase=187.5n: temp=-40: refl_peak_wake_ma = 0.021125
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic

Runs that failed: supplies_modes at typical.

Rows missed: supplies_modes at typical: pulse_count; supplies_modes at typical: dip_ready; supplies_modes at typical: dip_switch; supplies_modes at typical: dip_vout; supplies_modes at typical: modes_ready_error.
