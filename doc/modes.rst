Mode changes at every corner
============================

The supplies benches at the four corners, the wake-up at four clock phases against the release of PD at slow_cold, code changes in the count and a power-down pulse while active at slow_cold, and the bias-good trips with the error at code 200 against AVDD at DC, run by make modes, nominal devices, schematic blocks with the extracted core. modes_fall is the fall of AVDD from its corner's supply to 1.2 V in 1 us while READY is high, and ready_worst_error_lsb is the error that it leaves. CI runs each supplies bench at its worst corner only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - supplies_modes
     - typical
     - bgood_us = 1.3781, bgood_avdd_v = 2.2739, pulse_swen_us = 2.401, ready_fall_ns = 497.08, ready_fall_avdd_v = 2.2561, dip_vout_max_mv = 0.00064127, rewake_ready_us = 3.251, final_error_lsb = -0.24371, ready_worst_error_lsb = 4.9818, ready_high_us = 4.745
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_cold
     - bgood_us = 1.7381, bgood_avdd_v = 2.6071, pulse_swen_us = 2.4013, ready_fall_ns = 417.87, ready_fall_avdd_v = 2.2478, dip_vout_max_mv = 4.8296e-05, rewake_ready_us = 3.2513, final_error_lsb = -0.24218, ready_worst_error_lsb = 4.9757, ready_high_us = 4.6653
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - slow_hot
     - bgood_us = 1.971, bgood_avdd_v = 2.9565, pulse_swen_us = 2.6512, ready_fall_ns = 352.78, ready_fall_avdd_v = 2.365, dip_vout_max_mv = 0.074455, rewake_ready_us = 3.5012, final_error_lsb = -0.36454, ready_worst_error_lsb = 4.7056, ready_high_us = 4.1003
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - supplies_modes
     - fast_hot
     - bgood_us = 1.4217, bgood_avdd_v = 2.559, pulse_swen_us = 2.4009, ready_fall_ns = 523.62, ready_fall_avdd_v = 2.3433, dip_vout_max_mv = 0.0055981, rewake_ready_us = 3.2509, final_error_lsb = -0.30029, ready_worst_error_lsb = 5.1249, ready_high_us = 4.7718
     - pulse_count met on the schematic; dip_ready met on the schematic; dip_switch met on the schematic; dip_vout met on the schematic; modes_ready_error missed on the schematic
   * - modes_fall
     - typical
     - avdd_fall=2.1: ready_at = 4.501e-06, avdd_fall=2.1: bgood_fall_at = 5.4967e-06, avdd_fall=2.1: bgood_fall_avdd_v = 2.2569, avdd_fall=2.1: ready_fall_at = 5.4971e-06, avdd_fall=2.1: ready_fall_avdd_v = 2.256, avdd_fall=2.1: ready_us = 3.501, avdd_fall=2.1: bgood_fall_us = 0.49669, avdd_fall=2.1: ready_fall_us = 0.49713, avdd_fall=2.1: ready_worst_error_lsb = 4.9816, avdd_fall=2.1: ready_high_us = 0.9961
     - none
   * - modes_fall
     - slow_cold
     - avdd_fall=1.8: ready_at = 4.5013e-06, avdd_fall=1.8: bgood_fall_at = 5.4172e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.2491, avdd_fall=1.8: ready_fall_at = 5.4179e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.2478, avdd_fall=1.8: ready_us = 3.5013, avdd_fall=1.8: bgood_fall_us = 0.41718, avdd_fall=1.8: ready_fall_us = 0.41791, avdd_fall=1.8: ready_worst_error_lsb = 4.9744, avdd_fall=1.8: ready_high_us = 0.91662
     - none
   * - modes_fall
     - slow_hot
     - avdd_fall=1.8: ready_at = 4.5012e-06, avdd_fall=1.8: bgood_fall_at = 5.3521e-06, avdd_fall=1.8: bgood_fall_avdd_v = 2.3662, avdd_fall=1.8: ready_fall_at = 5.3528e-06, avdd_fall=1.8: ready_fall_avdd_v = 2.3649, avdd_fall=1.8: ready_us = 3.5012, avdd_fall=1.8: bgood_fall_us = 0.35209, avdd_fall=1.8: ready_fall_us = 0.35284, avdd_fall=1.8: ready_worst_error_lsb = 4.705, avdd_fall=1.8: ready_high_us = 0.85162
     - none
   * - modes_fall
     - fast_hot
     - avdd_fall=2.4: ready_at = 4.5009e-06, avdd_fall=2.4: bgood_fall_at = 5.5234e-06, avdd_fall=2.4: bgood_fall_avdd_v = 2.3438, avdd_fall=2.4: ready_fall_at = 5.5237e-06, avdd_fall=2.4: ready_fall_avdd_v = 2.343, avdd_fall=2.4: ready_us = 3.5009, avdd_fall=2.4: bgood_fall_us = 0.52341, avdd_fall=2.4: ready_fall_us = 0.52374, avdd_fall=2.4: ready_worst_error_lsb = 5.1252, avdd_fall=2.4: ready_high_us = 1.0228
     - none
   * - modes_codes
     - slow_cold
     - bgood_at = 2.1772e-06, swen_at = 4.5013e-06, ready_at = 5.5013e-06, vfb_at_swen = 1.0683, vout_at_ready = 1.0803, bgood_us = 0.17725, swen_us = 2.5013, ready_us = 3.5013, ready_error_lsb = -0.24192, ready_worst_error_lsb = 0.24207, ready_high_us = 0.99872
     - modes_codes_switch met on the schematic; modes_codes_ready met on the schematic
   * - modes_pulse
     - slow_cold
     - ready_us = 3.5013, pulse_ready_ns = 1.69, pulse_swen_ns = 1.694, pulse_vout_mv = 0.053175, rewake_swen_us = 2.4513, rewake_ready_us = 3.4513, rewake_error_lsb = -0.24192, ready_worst_error_lsb = 0.24208, ready_high_us = 1.2491
     - modes_pulse_ready met on the schematic; modes_pulse_vout met on the schematic; modes_pulse_rewake met on the schematic; modes_pulse_ready_error met on the schematic
   * - ready_dc
     - typical
     - error_vdd_lsb = -0.18904, rise_trip_v = 2.6138, error_3v_lsb = -0.22625, fall_trip_v = 2.5, error_at_fall_lsb = -0.40742
     - none
   * - ready_dc
     - slow_cold
     - error_vdd_lsb = -0.18763, rise_trip_v = 2.5739, error_3v_lsb = -0.18763, fall_trip_v = 2.49, error_at_fall_lsb = -0.48178
     - none
   * - ready_dc
     - slow_hot
     - error_vdd_lsb = -0.31085, rise_trip_v = 2.7836, error_3v_lsb = -0.31085, fall_trip_v = 2.61, error_at_fall_lsb = -0.46996
     - none
   * - ready_dc
     - fast_hot
     - error_vdd_lsb = -0.24575, rise_trip_v = 2.7736, error_3v_lsb = -0.31283, fall_trip_v = 2.58, error_at_fall_lsb = -0.41695
     - none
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
     - en_max_v = 0.069729, swen_max_v = 0.010107, vout_abs_max = 0.00016018, isum_avg = 3.604e-08, vout_max_mv = 0.16018, iavdd_na = 36.04
     - none
   * - supplies_dvdd_absent
     - slow_cold
     - en_max_v = 0.074338, swen_max_v = 0.012153, vout_abs_max = 0.00018178, isum_avg = 2.5135e-08, vout_max_mv = 0.18178, iavdd_na = 25.135
     - none
   * - supplies_dvdd_absent
     - slow_hot
     - en_max_v = 0.06178, swen_max_v = 0.0086261, vout_abs_max = 0.0001551, isum_avg = 8.6226e-08, vout_max_mv = 0.1551, iavdd_na = 86.226
     - none
   * - supplies_dvdd_absent
     - fast_hot
     - en_max_v = 0.045135, swen_max_v = 0.0074296, vout_abs_max = 0.00015059, isum_avg = 1.0481e-07, vout_max_mv = 0.15059, iavdd_na = 104.81
     - none
   * - wake
     - slow_cold
     - stopped before it finished, so this record has no wake figures
     - none

Runs that failed: none; the wake runs did not finish.

Rows missed: supplies_modes at typical: modes_ready_error; supplies_modes at slow_cold: modes_ready_error; supplies_modes at slow_hot: modes_ready_error; supplies_modes at fast_hot: modes_ready_error.
