Runs at the crossings
=====================

Each block's shortest bench and the macro's settle, wake and linearity benches, run once at the crossings of the specification's ranges by make crossings, nominal devices, schematic blocks with the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - lshift
     - fast_cold
     - up_out = 1.1054e-09, up_outb = 7.866e-09, down_out = 5.7503e-09, down_outb = 9.1078e-10, tpd_rise_ns = 7.8661, tpd_fall_ns = 5.7503, i_high = -4.3657e-07, i_low = -1.0672e-10, idv_high = -1.7266e-11, idv_low = -3.1353e-11, idle_high_na = 436.57, idle_low_na = 0.10672, idvdd_high_na = 0.017266, idvdd_low_na = 0.031353
     - none
   * - lshift
     - fast_hot_low
     - up_out = 2.1543e-09, up_outb = 1.6946e-08, down_out = 1.2528e-08, down_outb = 1.9172e-09, tpd_rise_ns = 16.946, tpd_fall_ns = 12.528, i_high = -1.6941e-07, i_low = -6.5686e-10, idv_high = -8.4129e-09, idv_low = -1.8642e-09, idle_high_na = 169.41, idle_low_na = 0.65686, idvdd_high_na = 8.4129, idvdd_low_na = 1.8642
     - none
   * - lshift
     - sf_cold
     - up_out = 2.4176e-09, up_outb = 1.1835e-08, down_out = 9.7572e-09, down_outb = 2.1114e-09, tpd_rise_ns = 11.835, tpd_fall_ns = 9.7572, i_high = -2.3742e-07, i_low = -8.7099e-11, idv_high = -3.9511e-12, idv_low = -1.0361e-11, idle_high_na = 237.42, idle_low_na = 0.087099, idvdd_high_na = 0.0039511, idvdd_low_na = 0.01036
     - none
   * - lshift
     - sf_hot
     - up_out = 3.2398e-09, up_outb = 1.998e-08, down_out = 1.5993e-08, down_outb = 2.8351e-09, tpd_rise_ns = 19.98, tpd_fall_ns = 15.993, i_high = -1.4346e-07, i_low = -2.3438e-10, idv_high = -3.5787e-09, idv_low = -1.3542e-10, idle_high_na = 143.46, idle_low_na = 0.23438, idvdd_high_na = 3.5787, idvdd_low_na = 0.13542
     - none
   * - lshift
     - fs_cold
     - up_out = 1.9446e-09, up_outb = 1.1622e-08, down_out = 9.0977e-09, down_outb = 1.7788e-09, tpd_rise_ns = 11.622, tpd_fall_ns = 9.0977, i_high = -2.6916e-07, i_low = -8.7019e-11, idv_high = -1.1795e-12, idv_low = -5.9954e-12, idle_high_na = 269.16, idle_low_na = 0.087019, idvdd_high_na = 0.0011795, idvdd_low_na = 0.0059954
     - none
   * - lshift
     - fs_hot
     - up_out = 2.6796e-09, up_outb = 1.9876e-08, down_out = 1.5178e-08, down_outb = 2.4458e-09, tpd_rise_ns = 19.876, tpd_fall_ns = 15.178, i_high = -1.5976e-07, i_low = -3.2081e-10, idv_high = -5.7058e-10, idv_low = -8.2051e-10, idle_high_na = 159.76, idle_low_na = 0.32081, idvdd_high_na = 0.57058, idvdd_low_na = 0.82051
     - none
   * - lshift
     - typical_bcs
     - up_out = 1.812e-09, up_outb = 1.2114e-08, down_out = 9.2017e-09, down_outb = 1.5922e-09, tpd_rise_ns = 12.114, tpd_fall_ns = 9.2017, i_high = -2.4963e-07, i_low = -9.6409e-11, idv_high = -3.1217e-11, idv_low = -1.8073e-11, idle_high_na = 249.62, idle_low_na = 0.096409, idvdd_high_na = 0.031217, idvdd_low_na = 0.018072
     - none
   * - lshift
     - typical_wcs
     - up_out = 2.0883e-09, up_outb = 1.355e-08, down_out = 1.0742e-08, down_outb = 1.7896e-09, tpd_rise_ns = 13.55, tpd_fall_ns = 10.742, i_high = -2.4963e-07, i_low = -9.6414e-11, idv_high = -3.1217e-11, idv_low = -1.8073e-11, idle_high_na = 249.62, idle_low_na = 0.096414, idvdd_high_na = 0.031217, idvdd_low_na = 0.018072
     - none
   * - lshift
     - shifter_sf
     - up_out = 2.7289e-09, up_outb = 1.0616e-08, down_out = 9.1399e-09, down_outb = 2.5202e-09, tpd_rise_ns = 10.616, tpd_fall_ns = 9.1399, i_high = -3.59e-07, i_low = -1.0486e-10, idv_high = -3.9511e-12, idv_low = -1.0361e-11, idle_high_na = 359, idle_low_na = 0.10486, idvdd_high_na = 0.0039511, idvdd_low_na = 0.01036
     - none
   * - lshift
     - shifter_ss
     - up_out = 3.5353e-09, up_outb = 1.2793e-08, down_out = 1.134e-08, down_outb = 3.3558e-09, tpd_rise_ns = 12.793, tpd_fall_ns = 11.34, i_high = -3.3836e-07, i_low = -1.0441e-10, idv_high = -1.0958e-12, idv_low = -4.5182e-12, idle_high_na = 338.36, idle_low_na = 0.10441, idvdd_high_na = 0.0010958, idvdd_low_na = 0.0045182
     - none
   * - lshift_failsafe
     - fast_cold
     - outmax = 0.028071, outbend = 3.6, out_max_v = 0.028071, outb_end_v = 3.6, ipeak = -1.0569e-05, iend = -1.4092e-10, iavdd_peak_ua = 10.569, iavdd_end_na = 0.14092
     - none
   * - lshift_failsafe
     - fast_hot_low
     - outmax = 0.017058, outbend = 3, out_max_v = 0.017058, outb_end_v = 3, ipeak = -1.3117e-05, iend = -9.5524e-10, iavdd_peak_ua = 13.117, iavdd_end_na = 0.95524
     - none
   * - lshift_failsafe
     - sf_cold
     - outmax = 0.037501, outbend = 3, out_max_v = 0.037501, outb_end_v = 3, ipeak = -1.6176e-06, iend = -1.1423e-10, iavdd_peak_ua = 1.6176, iavdd_end_na = 0.11423
     - none
   * - lshift_failsafe
     - sf_hot
     - outmax = 0.023432, outbend = 3, out_max_v = 0.023432, outb_end_v = 3, ipeak = -7.4689e-06, iend = -3.7586e-10, iavdd_peak_ua = 7.4689, iavdd_end_na = 0.37587
     - none
   * - lshift_failsafe
     - fs_cold
     - outmax = 0.027048, outbend = 3, out_max_v = 0.027048, outb_end_v = 3, ipeak = -3.931e-06, iend = -1.1405e-10, iavdd_peak_ua = 3.931, iavdd_end_na = 0.11405
     - none
   * - lshift_failsafe
     - fs_hot
     - outmax = 0.015688, outbend = 3, out_max_v = 0.015688, outb_end_v = 3, ipeak = -1.0425e-05, iend = -4.4126e-10, iavdd_peak_ua = 10.425, iavdd_end_na = 0.44126
     - none
   * - lshift_failsafe
     - typical_bcs
     - outmax = 0.029916, outbend = 3.3, out_max_v = 0.029916, outb_end_v = 3.3, ipeak = -6.7737e-06, iend = -1.2675e-10, iavdd_peak_ua = 6.7737, iavdd_end_na = 0.12675
     - none
   * - lshift_failsafe
     - typical_wcs
     - outmax = 0.025307, outbend = 3.3, out_max_v = 0.025307, outb_end_v = 3.3, ipeak = -5.364e-06, iend = -1.2686e-10, iavdd_peak_ua = 5.364, iavdd_end_na = 0.12686
     - none
   * - lshift_failsafe
     - shifter_sf
     - outmax = 0.037875, outbend = 3.6, out_max_v = 0.037875, outb_end_v = 3.6, ipeak = -3.6992e-06, iend = -1.3764e-10, iavdd_peak_ua = 3.6992, iavdd_end_na = 0.13764
     - none
   * - lshift_failsafe
     - shifter_ss
     - outmax = 0.032316, outbend = 3.6, out_max_v = 0.032316, outb_end_v = 3.6, ipeak = -1.8873e-06, iend = -1.3686e-10, iavdd_peak_ua = 1.8873, iavdd_end_na = 0.13686
     - none
   * - lshift_down
     - fast_cold
     - fall_t = 2.7444e-11, rise_t = 7.9296e-10, down_fall_ns = 0.027444, down_rise_ns = 0.79296, i_good = -6.6302e-11, i_bad = -1.2751e-10, idvdd_good_na = 0.066302, idvdd_bad_na = 0.12751
     - none
   * - lshift_down
     - fast_hot_low
     - fall_t = 1.5929e-10, rise_t = 1.0178e-09, down_fall_ns = 0.15929, down_rise_ns = 1.0178, i_good = -4.506e-09, i_bad = -1.4158e-08, idvdd_good_na = 4.506, idvdd_bad_na = 14.158
     - none
   * - lshift_down
     - sf_cold
     - fall_t = 1.4531e-10, rise_t = 1.2813e-09, down_fall_ns = 0.14531, down_rise_ns = 1.2813, i_good = -2.127e-11, i_bad = -1.6834e-11, idvdd_good_na = 0.02127, idvdd_bad_na = 0.016834
     - none
   * - lshift_down
     - sf_hot
     - fall_t = 2.315e-10, rise_t = 1.1472e-09, down_fall_ns = 0.2315, down_rise_ns = 1.1472, i_good = -4.0828e-10, i_bad = -6.1752e-09, idvdd_good_na = 0.40828, idvdd_bad_na = 6.1752
     - none
   * - lshift_down
     - fs_cold
     - fall_t = 1.0376e-10, rise_t = 1.6629e-09, down_fall_ns = 0.10376, down_rise_ns = 1.6629, i_good = -1.2511e-11, i_bad = -2.2218e-11, idvdd_good_na = 0.012511, idvdd_bad_na = 0.022218
     - none
   * - lshift_down
     - fs_hot
     - fall_t = 1.8963e-10, rise_t = 1.3757e-09, down_fall_ns = 0.18963, down_rise_ns = 1.3757, i_good = -2.1604e-09, i_bad = -1.1102e-09, idvdd_good_na = 2.1604, idvdd_bad_na = 1.1102
     - none
   * - lshift_down
     - typical_bcs
     - fall_t = 1.159e-10, rise_t = 1.0507e-09, down_fall_ns = 0.1159, down_rise_ns = 1.0507, i_good = -4.3082e-11, i_bad = -8.0827e-11, idvdd_good_na = 0.043082, idvdd_bad_na = 0.080827
     - none
   * - lshift_down
     - typical_wcs
     - fall_t = 1.4373e-10, rise_t = 1.1527e-09, down_fall_ns = 0.14373, down_rise_ns = 1.1527, i_good = -4.3082e-11, i_bad = -8.0827e-11, idvdd_good_na = 0.043082, idvdd_bad_na = 0.080827
     - none
   * - decode
     - fast_cold
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - fast_hot_low
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - sf_cold
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - sf_hot
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - fs_cold
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - fs_hot
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - typical_bcs
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode
     - typical_wcs
     - decode_errors = 0
     - decode_errors met on the schematic
   * - decode_gap
     - fast_cold
     - ipd = -9.8389e-09, ipd_avdd_na = 9.8389, irefh_max = 0.0002611, irefl_max = 0.00033559, irefh_peak_ua = 261.1, irefl_peak_ua = 335.59, gap_row_ns = 3.5711, gap_col_ns = 5.7256, gap_ns = 3.5711, decode_delay_ns = 8.7765
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - fast_hot_low
     - ipd = -3.0831e-08, ipd_avdd_na = 30.831, irefh_max = 0.00020551, irefl_max = 0.00025531, irefh_peak_ua = 205.51, irefl_peak_ua = 255.31, gap_row_ns = 8.7127, gap_col_ns = 12.915, gap_ns = 8.7127, decode_delay_ns = 18.532
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - sf_cold
     - ipd = -8.0059e-09, ipd_avdd_na = 8.0059, irefh_max = 0.0002193, irefl_max = 0.00027895, irefh_peak_ua = 219.3, irefl_peak_ua = 278.95, gap_row_ns = 5.6307, gap_col_ns = 8.2096, gap_ns = 5.6307, decode_delay_ns = 12.13
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - sf_hot
     - ipd = -1.7967e-08, ipd_avdd_na = 17.967, irefh_max = 0.00018262, irefl_max = 0.00022828, irefh_peak_ua = 182.62, irefl_peak_ua = 228.28, gap_row_ns = 10.3, gap_col_ns = 14.873, gap_ns = 10.3, decode_delay_ns = 20.909
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - fs_cold
     - ipd = -7.9997e-09, ipd_avdd_na = 7.9997, irefh_max = 0.00022101, irefl_max = 0.00027791, irefh_peak_ua = 221.01, irefl_peak_ua = 277.91, gap_row_ns = 5.5986, gap_col_ns = 8.3131, gap_ns = 5.5986, decode_delay_ns = 12.531
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - fs_hot
     - ipd = -1.7385e-08, ipd_avdd_na = 17.386, irefh_max = 0.00018379, irefl_max = 0.00022728, irefh_peak_ua = 183.79, irefl_peak_ua = 227.28, gap_row_ns = 10.193, gap_col_ns = 15.101, gap_ns = 10.193, decode_delay_ns = 21.51
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - typical_bcs
     - ipd = -8.8364e-09, ipd_avdd_na = 8.8364, irefh_max = 0.00023353, irefl_max = 0.00029338, irefh_peak_ua = 233.53, irefl_peak_ua = 293.38, gap_row_ns = 5.9754, gap_col_ns = 9.0074, gap_ns = 5.9754, decode_delay_ns = 13.297
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - decode_gap
     - typical_wcs
     - ipd = -8.8363e-09, ipd_avdd_na = 8.8363, irefh_max = 0.00019232, irefl_max = 0.00024435, irefh_peak_ua = 192.32, irefl_peak_ua = 244.35, gap_row_ns = 6.731, gap_col_ns = 10.023, gap_ns = 6.731, decode_delay_ns = 14.563
     - decode_gap met on the schematic; decode_delay met on the schematic
   * - core
     - fast_cold
     - dnl_lsb = 0.00085988
     - none
   * - core
     - fast_hot_low
     - dnl_lsb = 0.0019442
     - none
   * - core
     - sf_cold
     - dnl_lsb = 0.0017266
     - none
   * - core
     - sf_hot
     - dnl_lsb = 0.0019614
     - none
   * - core
     - fs_cold
     - dnl_lsb = 0.0017591
     - none
   * - core
     - fs_hot
     - dnl_lsb = 0.0017888
     - none
   * - core
     - typical_bcs
     - dnl_lsb = 0.0013226
     - none
   * - core
     - typical_wcs
     - dnl_lsb = 0.0013346
     - none
   * - startup
     - fast_cold
     - ifin_a = 2.5053e-06, ifin_b = 2.5053e-06, ifin_c = 2.5053e-06, t90_a = 5.3358e-06, t90_b = 0.00046366, t90_c = 2.002e-05, vdd_c = 3.6, tbg_a = 8.1908e-06, tbg_b = 0.00069958, tbg_c = 2.0105e-05, isupk = 3.5961e-05, isu = 2.8594e-37, iref = 4.96e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.01851, start_us = 0.01851, ibias_ua = 2.5053, bgood_us = 0.10383, istartup_na = 2.8594e-28, istartup_peak_ua = 35.961, trip_ua = 0.496, trip_ratio = 0.19798
     - startup met on the schematic
   * - startup
     - fast_hot_low
     - ifin_a = 3.5773e-06, ifin_b = 3.5773e-06, ifin_c = 3.5773e-06, t90_a = 5.4209e-06, t90_b = 0.00044529, t90_c = 2.0073e-05, vdd_c = 3, tbg_a = 1.0487e-05, tbg_b = 0.00092565, tbg_c = 2.0102e-05, isupk = 1.3491e-05, isu = 9.1171e-24, iref = 4.7137e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.07213, start_us = 0.07213, ibias_ua = 3.5773, bgood_us = 0.1012, istartup_na = 9.1171e-15, istartup_peak_ua = 13.491, trip_ua = 0.47137, trip_ratio = 0.13177
     - startup met on the schematic
   * - startup
     - sf_cold
     - ifin_a = 2.1446e-06, ifin_b = 2.1446e-06, ifin_c = 2.1446e-06, t90_a = 6.277e-06, t90_b = 0.00048351, t90_c = 2.0046e-05, vdd_c = 3, tbg_a = 9.6305e-06, tbg_b = 0.00083975, tbg_c = 2.0137e-05, isupk = 2.0344e-05, isu = 1.5524e-39, iref = 3.5852e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.0455, start_us = 0.0455, ibias_ua = 2.1446, bgood_us = 0.13584, istartup_na = 1.5524e-30, istartup_peak_ua = 20.344, trip_ua = 0.35852, trip_ratio = 0.16717
     - startup met on the schematic
   * - startup
     - sf_hot
     - ifin_a = 3.1348e-06, ifin_b = 3.1348e-06, ifin_c = 3.1348e-06, t90_a = 5.448e-06, t90_b = 0.00044846, t90_c = 2.009e-05, vdd_c = 3, tbg_a = 1.0442e-05, tbg_b = 0.0009187, tbg_c = 2.0115e-05, isupk = 1.1592e-05, isu = 5.4695e-25, iref = 3.6865e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.08895, start_us = 0.08895, ibias_ua = 3.1348, bgood_us = 0.11405, istartup_na = 5.4695e-16, istartup_peak_ua = 11.592, trip_ua = 0.36865, trip_ratio = 0.1176
     - startup met on the schematic
   * - startup
     - fs_cold
     - ifin_a = 2.0851e-06, ifin_b = 2.0851e-06, ifin_c = 2.0851e-06, t90_a = 6.0128e-06, t90_b = 0.00049431, t90_c = 2.0036e-05, vdd_c = 3, tbg_a = 9.8063e-06, tbg_b = 0.00085741, tbg_c = 2.0131e-05, isupk = 2.1895e-05, isu = 1.1824e-37, iref = 4.4479e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.03533, start_us = 0.03533, ibias_ua = 2.0851, bgood_us = 0.13043, istartup_na = 1.1824e-28, istartup_peak_ua = 21.895, trip_ua = 0.44479, trip_ratio = 0.21332
     - startup met on the schematic
   * - startup
     - fs_hot
     - ifin_a = 3.0408e-06, ifin_b = 3.0408e-06, ifin_c = 3.0408e-06, t90_a = 5.4854e-06, t90_b = 0.00045286, t90_c = 2.0075e-05, vdd_c = 3, tbg_a = 1.0613e-05, tbg_b = 0.00093588, tbg_c = 2.0134e-05, isupk = 1.2463e-05, isu = 7.794e-24, iref = 4.3415e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.07354, start_us = 0.07354, ibias_ua = 3.0408, bgood_us = 0.13345, istartup_na = 7.794e-15, istartup_peak_ua = 12.463, trip_ua = 0.43415, trip_ratio = 0.14277
     - startup met on the schematic
   * - startup
     - typical_bcs
     - ifin_a = 2.9138e-06, ifin_b = 2.9138e-06, ifin_c = 2.9138e-06, t90_a = 5.3434e-06, t90_b = 0.00044247, t90_c = 2.0045e-05, vdd_c = 3.3, tbg_a = 9.346e-06, tbg_b = 0.00081308, tbg_c = 2.0119e-05, isupk = 2.0261e-05, isu = 1.8149e-31, iref = 4.0632e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.04401, start_us = 0.04401, ibias_ua = 2.9138, bgood_us = 0.11812, istartup_na = 1.8149e-22, istartup_peak_ua = 20.261, trip_ua = 0.40632, trip_ratio = 0.13945
     - startup met on the schematic
   * - startup
     - typical_wcs
     - ifin_a = 2.1173e-06, ifin_b = 2.1173e-06, ifin_c = 2.1173e-06, t90_a = 5.3557e-06, t90_b = 0.00044069, t90_c = 2.004e-05, vdd_c = 3.3, tbg_a = 9.0698e-06, tbg_b = 0.00078154, tbg_c = 2.0152e-05, isupk = 2.0154e-05, isu = 1.5782e-30, iref = 4.0631e-07, start_10us_us = 0, start_1ms_us = 0, start_pd_us = 0.0389, start_us = 0.0389, ibias_ua = 2.1173, bgood_us = 0.15143, istartup_na = 1.5782e-21, istartup_peak_ua = 20.154, trip_ua = 0.40631, trip_ratio = 0.1919
     - startup met on the schematic
   * - buffer_dc
     - fast_cold
     - err_lo_mv = -0.40305, err_mid_mv = -0.33786, err_hi_mv = -0.3268, vsd_left_lo = 0.38387, vsd_right_lo = 0.49176, vsd_left_hi = 1.3797, vsd_right_hi = 1.4926, tail_vsd_hi = 1.4122, vds_nout_lo = 0.2996, vsd_pout_hi = 2.3042, mirror_vov_lo = 0.13389, mirror_vov_hi = 0.13361, ibias_ua = 3.2763, itail_ua = 18.746, iout_ua = 30.432, istage2_ua = 37.002, err_max_mv = 0.40305, pair_vsd_lo = 0.38387, pair_vsd_hi = 1.3797
     - none
   * - buffer_dc
     - fast_hot_low
     - err_lo_mv = -0.21389, err_mid_mv = -0.19239, err_hi_mv = -0.19345, vsd_left_lo = 0.39927, vsd_right_lo = 0.44186, vsd_left_hi = 1.3948, vsd_right_hi = 1.4422, tail_vsd_hi = 1.0211, vds_nout_lo = 0.29979, vsd_pout_hi = 1.7041, mirror_vov_lo = 0.0778, mirror_vov_hi = 0.077437, ibias_ua = 1.8339, itail_ua = 10.466, iout_ua = 18.127, istage2_ua = 21.805, err_max_mv = 0.21389, pair_vsd_lo = 0.39927, pair_vsd_hi = 1.3948
     - none
   * - buffer_dc
     - sf_cold
     - err_lo_mv = -0.18732, err_mid_mv = -0.16793, err_hi_mv = -0.16737, vsd_left_lo = 0.36306, vsd_right_lo = 0.41547, vsd_left_hi = 1.3589, vsd_right_hi = 1.416, tail_vsd_hi = 0.85798, vds_nout_lo = 0.29981, vsd_pout_hi = 1.7041, mirror_vov_lo = 0.088045, mirror_vov_hi = 0.087725, ibias_ua = 1.6177, itail_ua = 9.2159, iout_ua = 14.413, istage2_ua = 17.653, err_max_mv = 0.18732, pair_vsd_lo = 0.36306, pair_vsd_hi = 1.3589
     - none
   * - buffer_dc
     - sf_hot
     - err_lo_mv = -0.18662, err_mid_mv = -0.1544, err_hi_mv = -0.15383, vsd_left_lo = 0.34977, vsd_right_lo = 0.39117, vsd_left_hi = 1.3453, vsd_right_hi = 1.3915, tail_vsd_hi = 1.0092, vds_nout_lo = 0.29981, vsd_pout_hi = 1.7041, mirror_vov_lo = 0.072368, mirror_vov_hi = 0.072002, ibias_ua = 1.6458, itail_ua = 9.3837, iout_ua = 16.123, istage2_ua = 19.422, err_max_mv = 0.18662, pair_vsd_lo = 0.34977, pair_vsd_hi = 1.3453
     - none
   * - buffer_dc
     - fs_cold
     - err_lo_mv = -0.18523, err_mid_mv = -0.17658, err_hi_mv = -0.17789, vsd_left_lo = 0.46618, vsd_right_lo = 0.51608, vsd_left_hi = 1.4621, vsd_right_hi = 1.5166, tail_vsd_hi = 0.80616, vds_nout_lo = 0.29981, vsd_pout_hi = 1.7041, mirror_vov_lo = 0.084322, mirror_vov_hi = 0.084003, ibias_ua = 1.5757, itail_ua = 8.9772, iout_ua = 14.214, istage2_ua = 17.369, err_max_mv = 0.18523, pair_vsd_lo = 0.46618, pair_vsd_hi = 1.4621
     - none
   * - buffer_dc
     - fs_hot
     - err_lo_mv = -0.18332, err_mid_mv = -0.17142, err_hi_mv = -0.17332, vsd_left_lo = 0.44958, vsd_right_lo = 0.48884, vsd_left_hi = 1.4452, vsd_right_hi = 1.4891, tail_vsd_hi = 0.95994, vds_nout_lo = 0.29982, vsd_pout_hi = 1.7041, mirror_vov_lo = 0.067713, mirror_vov_hi = 0.067347, ibias_ua = 1.6065, itail_ua = 9.1595, iout_ua = 15.862, istage2_ua = 19.082, err_max_mv = 0.18332, pair_vsd_lo = 0.44958, pair_vsd_hi = 1.4452
     - none
   * - buffer_dc
     - typical_bcs
     - err_lo_mv = -0.36757, err_mid_mv = -0.30942, err_hi_mv = -0.30048, vsd_left_lo = 0.39857, vsd_right_lo = 0.48709, vsd_left_hi = 1.3943, vsd_right_hi = 1.4879, tail_vsd_hi = 1.1171, vds_nout_lo = 0.29963, vsd_pout_hi = 2.0042, mirror_vov_lo = 0.12275, mirror_vov_hi = 0.12241, ibias_ua = 2.861, itail_ua = 16.286, iout_ua = 26.96, istage2_ua = 32.692, err_max_mv = 0.36757, pair_vsd_lo = 0.39857, pair_vsd_hi = 1.3943
     - none
   * - buffer_dc
     - typical_wcs
     - err_lo_mv = -0.33072, err_mid_mv = -0.27806, err_hi_mv = -0.26988, vsd_left_lo = 0.38847, vsd_right_lo = 0.4759, vsd_left_hi = 1.3842, vsd_right_hi = 1.4766, tail_vsd_hi = 1.1405, vds_nout_lo = 0.29967, vsd_pout_hi = 2.0042, mirror_vov_lo = 0.10783, mirror_vov_hi = 0.10751, ibias_ua = 2.3796, itail_ua = 13.566, iout_ua = 22.576, istage2_ua = 27.344, err_max_mv = 0.33072, pair_vsd_lo = 0.38847, pair_vsd_hi = 1.3842
     - none
   * - buffer_settle
     - fast_cold
     - ivdd_avg = -6.053e-05, itail_avg = 1.8778e-05, ibias_avg = 3.2763e-06, vout_high = 1.2958, vout_low = 0.2996, t20r = 1.0365e-06, t80r = 1.1346e-06, t80f = 6.0428e-06, t20f = 6.1443e-06, tsw_lo = 1.0268e-06, tsw_hi = 1.1634e-06, vfb_lo = 0.55333, vfb_hi = 1.243, icl_lo = 0.00018528, icl_hi = 4.2476e-05, settle_us = 0.33612, settle_rise_us = 0.28522, settle_fall_us = 0.33612, slew_rise_vus = 6.0932, slew_fall_vus = 5.8895, ivdd_ua = 60.53, itail_ua = 18.778, ibias_ua = 3.2763, iload_peak_ua = 192.55, rsw_lo_kohm = 0.82753, rsw_hi_kohm = 1.0124
     - none
   * - buffer_settle
     - fast_hot_low
     - ivdd_avg = -3.5115e-05, itail_avg = 1.0486e-05, ibias_avg = 1.8339e-06, vout_high = 1.2959, vout_low = 0.29979, t20r = 1.0805e-06, t80r = 1.2743e-06, t80f = 6.096e-06, t20f = 6.2823e-06, tsw_lo = 1.0561e-06, tsw_hi = 1.3297e-06, vfb_lo = 0.52595, vfb_hi = 1.2531, icl_lo = 7.3751e-05, icl_hi = 2.5194e-05, settle_us = 0.66885, settle_rise_us = 0.66885, settle_fall_us = 0.65822, slew_rise_vus = 3.0842, slew_fall_vus = 3.2088, ivdd_ua = 35.115, itail_ua = 10.486, ibias_ua = 1.8339, iload_peak_ua = 74.869, rsw_lo_kohm = 1.7078, rsw_hi_kohm = 2.1095
     - none
   * - buffer_settle
     - sf_cold
     - ivdd_avg = -2.9204e-05, itail_avg = 9.2368e-06, ibias_avg = 1.6177e-06, vout_high = 1.2959, vout_low = 0.29981, t20r = 1.0664e-06, t80r = 1.297e-06, t80f = 6.0916e-06, t20f = 6.3074e-06, tsw_lo = 1.0431e-06, tsw_hi = 1.3521e-06, vfb_lo = 0.50298, vfb_hi = 1.2419, icl_lo = 0.00010066, icl_hi = 2.7227e-05, settle_us = 0.64009, settle_rise_us = 0.52878, settle_fall_us = 0.64009, slew_rise_vus = 2.5911, slew_fall_vus = 2.7691, ivdd_ua = 29.204, itail_ua = 9.2368, ibias_ua = 1.6177, iload_peak_ua = 101.95, rsw_lo_kohm = 1.0231, rsw_hi_kohm = 1.5375
     - none
   * - buffer_settle
     - sf_hot
     - ivdd_avg = -3.1368e-05, itail_avg = 9.4012e-06, ibias_avg = 1.6458e-06, vout_high = 1.2959, vout_low = 0.29981, t20r = 1.0966e-06, t80r = 1.34e-06, t80f = 6.1199e-06, t20f = 6.3468e-06, tsw_lo = 1.0648e-06, tsw_hi = 1.4124e-06, vfb_lo = 0.52371, vfb_hi = 1.2548, icl_lo = 6.4486e-05, icl_hi = 2.15e-05, settle_us = 0.84575, settle_rise_us = 0.84575, settle_fall_us = 0.81548, slew_rise_vus = 2.456, slew_fall_vus = 2.6336, ivdd_ua = 31.368, itail_ua = 9.4012, ibias_ua = 1.6458, iload_peak_ua = 64.601, rsw_lo_kohm = 1.9184, rsw_hi_kohm = 2.5503
     - none
   * - buffer_settle
     - fs_cold
     - ivdd_avg = -2.8606e-05, itail_avg = 8.9979e-06, ibias_avg = 1.5757e-06, vout_high = 1.2959, vout_low = 0.29981, t20r = 1.066e-06, t80r = 1.3018e-06, t80f = 6.0914e-06, t20f = 6.3128e-06, tsw_lo = 1.0431e-06, tsw_hi = 1.3576e-06, vfb_lo = 0.49739, vfb_hi = 1.238, icl_lo = 0.00010211, icl_hi = 2.6435e-05, settle_us = 0.6483, settle_rise_us = 0.54568, settle_fall_us = 0.6483, slew_rise_vus = 2.5347, slew_fall_vus = 2.6996, ivdd_ua = 28.606, itail_ua = 8.9979, ibias_ua = 1.5757, iload_peak_ua = 103.1, rsw_lo_kohm = 0.95378, rsw_hi_kohm = 1.4367
     - none
   * - buffer_settle
     - fs_hot
     - ivdd_avg = -3.0737e-05, itail_avg = 9.1768e-06, ibias_avg = 1.6065e-06, vout_high = 1.2959, vout_low = 0.29982, t20r = 1.0958e-06, t80r = 1.3424e-06, t80f = 6.1203e-06, t20f = 6.3498e-06, tsw_lo = 1.0646e-06, tsw_hi = 1.4195e-06, vfb_lo = 0.51645, vfb_hi = 1.2517, icl_lo = 6.5729e-05, icl_hi = 1.9885e-05, settle_us = 0.86402, settle_rise_us = 0.86402, settle_fall_us = 0.81961, slew_rise_vus = 2.4241, slew_fall_vus = 2.6047, ivdd_ua = 30.737, itail_ua = 9.1768, ibias_ua = 1.6065, iload_peak_ua = 65.928, rsw_lo_kohm = 1.7717, rsw_hi_kohm = 2.5983
     - none
   * - buffer_settle
     - typical_bcs
     - ivdd_avg = -5.3324e-05, itail_avg = 1.6315e-05, ibias_avg = 2.861e-06, vout_high = 1.2958, vout_low = 0.29963, t20r = 1.0493e-06, t80r = 1.1711e-06, t80f = 6.0592e-06, t20f = 6.1782e-06, tsw_lo = 1.0351e-06, tsw_hi = 1.2124e-06, vfb_lo = 0.55474, vfb_hi = 1.2532, icl_lo = 0.00012731, icl_hi = 3.1383e-05, settle_us = 0.43411, settle_rise_us = 0.42692, settle_fall_us = 0.43411, slew_rise_vus = 4.9083, slew_fall_vus = 5.0238, ivdd_ua = 53.324, itail_ua = 16.315, ibias_ua = 2.861, iload_peak_ua = 129.67, rsw_lo_kohm = 1.2155, rsw_hi_kohm = 1.6946
     - none
   * - buffer_settle
     - typical_wcs
     - ivdd_avg = -4.4503e-05, itail_avg = 1.3591e-05, ibias_avg = 2.3796e-06, vout_high = 1.2958, vout_low = 0.29967, t20r = 1.0608e-06, t80r = 1.2359e-06, t80f = 6.0775e-06, t20f = 6.2459e-06, tsw_lo = 1.0415e-06, tsw_hi = 1.2956e-06, vfb_lo = 0.54686, vfb_hi = 1.2446, icl_lo = 0.00012116, icl_hi = 2.6377e-05, settle_us = 0.59715, settle_rise_us = 0.49075, settle_fall_us = 0.59715, slew_rise_vus = 3.4135, slew_fall_vus = 3.5498, ivdd_ua = 44.503, itail_ua = 13.591, ibias_ua = 2.3796, iload_peak_ua = 121.7, rsw_lo_kohm = 1.2121, rsw_hi_kohm = 1.6903
     - none
   * - stability
     - fast_cold
     - ugf = 3.328e+06..4.3426e+06, phase = -115.39..-86.438, gain_db = 88.761..96.232, pm_deg = 64.61, ugf_mhz = 3.3821, temp=-40: ugf = 3.328e+06..4.3426e+06, temp=-40: phase = -115.39..-86.438, temp=-40: gain_db = 88.761..96.232, temp=-40: pm_deg = 64.61, temp=-40: ugf_mhz = 3.3821
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - fast_hot_low
     - ugf = 2.7117e+06..3.6087e+06, phase = -110.31..-87.628, gain_db = 81.216..91.674, pm_deg = 69.685, ugf_mhz = 2.7415, temp=-40: ugf = 3.1869e+06..4.2221e+06, temp=-40: phase = -115.83..-86.986, temp=-40: gain_db = 88.755..95.882, temp=-40: pm_deg = 64.174, temp=-40: ugf_mhz = 3.2227
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - sf_cold
     - ugf = 2.6259e+06..3.5368e+06, phase = -113.65..-83.928, gain_db = 89.478..96.828, pm_deg = 66.347, ugf_mhz = 2.6548, temp=-40: ugf = 2.6259e+06..3.5368e+06, temp=-40: phase = -113.65..-83.928, temp=-40: gain_db = 89.478..96.828, temp=-40: pm_deg = 66.347, temp=-40: ugf_mhz = 2.6548
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - sf_hot
     - ugf = 2.2226e+06..3.0142e+06, phase = -108.1..-84.869, gain_db = 82.305..93.339, pm_deg = 71.903, ugf_mhz = 2.2558, temp=-40: ugf = 2.6259e+06..3.5368e+06, temp=-40: phase = -113.65..-83.928, temp=-40: gain_db = 89.478..96.828, temp=-40: pm_deg = 66.347, temp=-40: ugf_mhz = 2.6548
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - fs_cold
     - ugf = 2.5634e+06..3.3863e+06, phase = -113.47..-83.786, gain_db = 89.528..96.276, pm_deg = 66.531, ugf_mhz = 2.5916, temp=-40: ugf = 2.5634e+06..3.3863e+06, temp=-40: phase = -113.47..-83.786, temp=-40: gain_db = 89.528..96.276, temp=-40: pm_deg = 66.531, temp=-40: ugf_mhz = 2.5916
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - fs_hot
     - ugf = 2.1781e+06..2.879e+06, phase = -108.49..-84.801, gain_db = 82.898..92.617, pm_deg = 71.511, ugf_mhz = 2.1931, temp=-40: ugf = 2.5634e+06..3.3863e+06, temp=-40: phase = -113.47..-83.786, temp=-40: gain_db = 89.528..96.276, temp=-40: pm_deg = 66.531, temp=-40: ugf_mhz = 2.5916
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - typical_bcs
     - ugf = 2.9492e+06..3.8864e+06, phase = -112.6..-86.604, gain_db = 86.708..94.998, pm_deg = 67.401, ugf_mhz = 2.9763, temp=-40: ugf = 3.1973e+06..4.2353e+06, temp=-40: phase = -114.93..-86.292, temp=-40: gain_db = 88.783..96.207, temp=-40: pm_deg = 65.066, temp=-40: ugf_mhz = 3.241
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - stability
     - typical_wcs
     - ugf = 2.0474e+06..2.6972e+06, phase = -110.11..-81.915, gain_db = 88.452..96.043, pm_deg = 69.888, ugf_mhz = 2.0668, temp=-40: ugf = 2.2335e+06..2.9663e+06, temp=-40: phase = -111.92..-81.195, temp=-40: gain_db = 90.208..97.143, temp=-40: pm_deg = 68.082, temp=-40: ugf_mhz = 2.2685
     - stability met on the schematic; stability_fast_cold met on the schematic
   * - seq
     - fast_cold
     - swen_t = 2.3403e-06, ready_t = 3.3404e-06, swen_us = 2.3403, swen_cycles = 9.3613, ready_cycles = 4.0002, drop_t = 4.8192e-10, ready_drop_t = 5.1879e-10, drop_ns = 0.48192, ready_drop_ns = 0.51879, pd_drop_t = 4.8896e-10, pd_drop_ns = 0.48896, swen_level = 1.1361e-07..1.32, ready_level = 8.9562e-08..1.32, seq_errors = 0
     - none
   * - seq
     - fast_hot_low
     - swen_t = 2.3404e-06, ready_t = 3.3405e-06, swen_us = 2.3404, swen_cycles = 9.3616, ready_cycles = 4.0003, drop_t = 6.5236e-10, ready_drop_t = 7.126e-10, drop_ns = 0.65236, ready_drop_ns = 0.7126, pd_drop_t = 6.6676e-10, pd_drop_ns = 0.66675, swen_level = 1.8454e-05..1.08, ready_level = 1.8466e-05..1.08, seq_errors = 0
     - none
   * - seq
     - sf_cold
     - swen_t = 2.3406e-06, ready_t = 3.3406e-06, swen_us = 2.3406, swen_cycles = 9.3622, ready_cycles = 4.0003, drop_t = 8.6693e-10, ready_drop_t = 9.5606e-10, drop_ns = 0.86693, ready_drop_ns = 0.95605, pd_drop_t = 8.7978e-10, pd_drop_ns = 0.87978, swen_level = 3.231e-08..1.08, ready_level = -9.979e-09..1.08, seq_errors = 0
     - none
   * - seq
     - sf_hot
     - swen_t = 2.3405e-06, ready_t = 3.3406e-06, swen_us = 2.3405, swen_cycles = 9.362, ready_cycles = 4.0003, drop_t = 8.2759e-10, ready_drop_t = 9.2142e-10, drop_ns = 0.82759, ready_drop_ns = 0.92142, pd_drop_t = 8.3865e-10, pd_drop_ns = 0.83865, swen_level = 8.875e-06..1.08, ready_level = 8.8815e-06..1.08, seq_errors = 0
     - none
   * - seq
     - fs_cold
     - swen_t = 2.3405e-06, ready_t = 3.3407e-06, swen_us = 2.3405, swen_cycles = 9.3622, ready_cycles = 4.0004, drop_t = 7.9178e-10, ready_drop_t = 8.6098e-10, drop_ns = 0.79178, ready_drop_ns = 0.86098, pd_drop_t = 8.1196e-10, pd_drop_ns = 0.81196, swen_level = 1.5134e-08..1.08, ready_level = -2.1663e-08..1.08, seq_errors = 0
     - none
   * - seq
     - fs_hot
     - swen_t = 2.3405e-06, ready_t = 3.3406e-06, swen_us = 2.3405, swen_cycles = 9.3619, ready_cycles = 4.0004, drop_t = 7.464e-10, ready_drop_t = 8.2082e-10, drop_ns = 0.7464, ready_drop_ns = 0.82082, pd_drop_t = 7.6296e-10, pd_drop_ns = 0.76296, swen_level = 1.4389e-06..1.08, ready_level = 1.4384e-06..1.08, seq_errors = 0
     - none
   * - seq
     - typical_bcs
     - swen_t = 2.3404e-06, ready_t = 3.3405e-06, swen_us = 2.3404, swen_cycles = 9.3617, ready_cycles = 4.0003, drop_t = 6.5071e-10, ready_drop_t = 7.0689e-10, drop_ns = 0.65071, ready_drop_ns = 0.70689, pd_drop_t = 6.6785e-10, pd_drop_ns = 0.66785, swen_level = 8.6131e-08..1.2, ready_level = 4.9869e-08..1.2, seq_errors = 0
     - none
   * - seq
     - typical_wcs
     - swen_t = 2.3404e-06, ready_t = 3.3405e-06, swen_us = 2.3405, swen_cycles = 9.3618, ready_cycles = 4.0004, drop_t = 6.7035e-10, ready_drop_t = 7.3953e-10, drop_ns = 0.67035, ready_drop_ns = 0.73953, pd_drop_t = 6.8138e-10, pd_drop_ns = 0.68138, swen_level = 8.6131e-08..1.2, ready_level = 4.9861e-08..1.2, seq_errors = 0
     - none
   * - settle
     - fast_cold
     - iavdd_avg = 5.3254e-05, ibias_avg = 2.5017e-06, itail_avg = 1.438e-05, istage2_avg = 2.2574e-05, iavdd_ua = 53.254, ibias_ua = 2.5017, itail_ua = 14.38, istage2_ua = 22.574, settle_rise_us = 0.35896, settle_fall_us = 0.42031, settle_us = 0.42031, slew_rise_vus = 4.4973, slew_fall_vus = 4.5971, overshoot_rise_mv = 0.85931, undershoot_fall_mv = 12.912, refh_charge_rise_pc = 0.40633, refh_peak_rise_ma = 0.37408, refl_charge_rise_pc = -0.0036993, refl_peak_rise_ma = 0.045255, refh_charge_fall_pc = 0.031192, refh_peak_fall_ma = 0.054264, refl_charge_fall_pc = -0.43984, refl_peak_fall_ma = -0.51576, temp=-40: iavdd_avg = 5.3254e-05, temp=-40: ibias_avg = 2.5017e-06, temp=-40: itail_avg = 1.438e-05, temp=-40: istage2_avg = 2.2574e-05, temp=-40: iavdd_ua = 53.254, temp=-40: ibias_ua = 2.5017, temp=-40: itail_ua = 14.38, temp=-40: istage2_ua = 22.574, temp=-40: settle_rise_us = 0.35896, temp=-40: settle_fall_us = 0.42031, temp=-40: settle_us = 0.42031, temp=-40: slew_rise_vus = 4.4973, temp=-40: slew_fall_vus = 4.5971, temp=-40: overshoot_rise_mv = 0.85931, temp=-40: undershoot_fall_mv = 12.912, temp=-40: refh_charge_rise_pc = 0.40633, temp=-40: refh_peak_rise_ma = 0.37408, temp=-40: refl_charge_rise_pc = -0.0036993, temp=-40: refl_peak_rise_ma = 0.045255, temp=-40: refh_charge_fall_pc = 0.031192, temp=-40: refh_peak_fall_ma = 0.054264, temp=-40: refl_charge_fall_pc = -0.43984, temp=-40: refl_peak_fall_ma = -0.51576
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - fast_hot_low
     - iavdd_avg = 7.6334e-05, ibias_avg = 3.5728e-06, itail_avg = 2.0318e-05, istage2_avg = 3.3731e-05, iavdd_ua = 76.334, ibias_ua = 3.5728, itail_ua = 20.318, istage2_ua = 33.731, settle_rise_us = 0.5009, settle_fall_us = 0.4861, settle_us = 0.5009, slew_rise_vus = 4.913, slew_fall_vus = 5.3296, overshoot_rise_mv = 4.3995, undershoot_fall_mv = 20.265, refh_charge_rise_pc = 0.41468, refh_peak_rise_ma = 0.24662, refl_charge_rise_pc = -0.0017428, refl_peak_rise_ma = 0.02759, refh_charge_fall_pc = 0.029786, refh_peak_fall_ma = 0.022379, refl_charge_fall_pc = -0.44597, refl_peak_fall_ma = -0.32015, temp=-40: iavdd_avg = 5.039e-05, temp=-40: ibias_avg = 2.4346e-06, temp=-40: itail_avg = 1.3885e-05, temp=-40: istage2_avg = 2.0889e-05, temp=-40: iavdd_ua = 50.39, temp=-40: ibias_ua = 2.4346, temp=-40: itail_ua = 13.885, temp=-40: istage2_ua = 20.889, temp=-40: settle_rise_us = 0.36639, temp=-40: settle_fall_us = 0.44242, temp=-40: settle_us = 0.44242, temp=-40: slew_rise_vus = 4.2251, temp=-40: slew_fall_vus = 4.4823, temp=-40: overshoot_rise_mv = 1.476, temp=-40: undershoot_fall_mv = 14.743, temp=-40: refh_charge_rise_pc = 0.4133, temp=-40: refh_peak_rise_ma = 0.33659, temp=-40: refl_charge_rise_pc = -0.0073697, temp=-40: refl_peak_rise_ma = 0.034756, temp=-40: refh_charge_fall_pc = 0.027805, temp=-40: refh_peak_fall_ma = 0.04006, temp=-40: refl_charge_fall_pc = -0.43965, temp=-40: refl_peak_fall_ma = -0.46172
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - sf_cold
     - iavdd_avg = 4.3957e-05, ibias_avg = 2.1422e-06, itail_avg = 1.2204e-05, istage2_avg = 1.8116e-05, iavdd_ua = 43.957, ibias_ua = 2.1422, itail_ua = 12.204, istage2_ua = 18.116, settle_rise_us = 0.46154, settle_fall_us = 0.54978, settle_us = 0.54978, slew_rise_vus = 3.3427, slew_fall_vus = 3.6112, overshoot_rise_mv = 1.3659, undershoot_fall_mv = 13.118, refh_charge_rise_pc = 0.41834, refh_peak_rise_ma = 0.30593, refl_charge_rise_pc = -0.0088219, refl_peak_rise_ma = 0.0277, refh_charge_fall_pc = 0.027032, refh_peak_fall_ma = 0.036394, refl_charge_fall_pc = -0.44218, refl_peak_fall_ma = -0.41881, temp=-40: iavdd_avg = 4.3957e-05, temp=-40: ibias_avg = 2.1422e-06, temp=-40: itail_avg = 1.2204e-05, temp=-40: istage2_avg = 1.8116e-05, temp=-40: iavdd_ua = 43.957, temp=-40: ibias_ua = 2.1422, temp=-40: itail_ua = 12.204, temp=-40: istage2_ua = 18.116, temp=-40: settle_rise_us = 0.46154, temp=-40: settle_fall_us = 0.54978, temp=-40: settle_us = 0.54978, temp=-40: slew_rise_vus = 3.3427, temp=-40: slew_fall_vus = 3.6112, temp=-40: overshoot_rise_mv = 1.3659, temp=-40: undershoot_fall_mv = 13.118, temp=-40: refh_charge_rise_pc = 0.41834, temp=-40: refh_peak_rise_ma = 0.30593, temp=-40: refl_charge_rise_pc = -0.0088219, temp=-40: refl_peak_rise_ma = 0.0277, temp=-40: refh_charge_fall_pc = 0.027032, temp=-40: refh_peak_fall_ma = 0.036394, temp=-40: refl_charge_fall_pc = -0.44218, temp=-40: refl_peak_fall_ma = -0.41881
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - sf_hot
     - iavdd_avg = 6.6588e-05, ibias_avg = 3.1311e-06, itail_avg = 1.7796e-05, istage2_avg = 2.9337e-05, iavdd_ua = 66.588, ibias_ua = 3.1311, itail_ua = 17.796, istage2_ua = 29.337, settle_rise_us = 0.6315, settle_fall_us = 0.60603, settle_us = 0.6315, slew_rise_vus = 3.8117, slew_fall_vus = 4.2789, overshoot_rise_mv = 3.8661, undershoot_fall_mv = 18.138, refh_charge_rise_pc = 0.41941, refh_peak_rise_ma = 0.22545, refl_charge_rise_pc = -0.0039168, refl_peak_rise_ma = 0.022252, refh_charge_fall_pc = 0.028867, refh_peak_fall_ma = 0.021163, refl_charge_fall_pc = -0.44846, refl_peak_fall_ma = -0.28958, temp=-40: iavdd_avg = 4.3957e-05, temp=-40: ibias_avg = 2.1422e-06, temp=-40: itail_avg = 1.2204e-05, temp=-40: istage2_avg = 1.8116e-05, temp=-40: iavdd_ua = 43.957, temp=-40: ibias_ua = 2.1422, temp=-40: itail_ua = 12.204, temp=-40: istage2_ua = 18.116, temp=-40: settle_rise_us = 0.46154, temp=-40: settle_fall_us = 0.54978, temp=-40: settle_us = 0.54978, temp=-40: slew_rise_vus = 3.3427, temp=-40: slew_fall_vus = 3.6112, temp=-40: overshoot_rise_mv = 1.3659, temp=-40: undershoot_fall_mv = 13.118, temp=-40: refh_charge_rise_pc = 0.41834, temp=-40: refh_peak_rise_ma = 0.30593, temp=-40: refl_charge_rise_pc = -0.0088219, temp=-40: refl_peak_rise_ma = 0.0277, temp=-40: refh_charge_fall_pc = 0.027032, temp=-40: refh_peak_fall_ma = 0.036394, temp=-40: refl_charge_fall_pc = -0.44218, temp=-40: refl_peak_fall_ma = -0.41881
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - fs_cold
     - iavdd_avg = 4.3099e-05, ibias_avg = 2.0827e-06, itail_avg = 1.1866e-05, istage2_avg = 1.7806e-05, iavdd_ua = 43.099, ibias_ua = 2.0827, itail_ua = 11.866, istage2_ua = 17.806, settle_rise_us = 0.47693, settle_fall_us = 0.55587, settle_us = 0.55587, slew_rise_vus = 3.2765, slew_fall_vus = 3.5198, overshoot_rise_mv = 1.1202, undershoot_fall_mv = 12.037, refh_charge_rise_pc = 0.41675, refh_peak_rise_ma = 0.30617, refl_charge_rise_pc = -0.0077855, refl_peak_rise_ma = 0.030974, refh_charge_fall_pc = 0.027718, refh_peak_fall_ma = 0.029999, refl_charge_fall_pc = -0.44277, refl_peak_fall_ma = -0.41685, temp=-40: iavdd_avg = 4.3099e-05, temp=-40: ibias_avg = 2.0827e-06, temp=-40: itail_avg = 1.1866e-05, temp=-40: istage2_avg = 1.7806e-05, temp=-40: iavdd_ua = 43.099, temp=-40: ibias_ua = 2.0827, temp=-40: itail_ua = 11.866, temp=-40: istage2_ua = 17.806, temp=-40: settle_rise_us = 0.47693, temp=-40: settle_fall_us = 0.55587, temp=-40: settle_us = 0.55587, temp=-40: slew_rise_vus = 3.2765, temp=-40: slew_fall_vus = 3.5198, temp=-40: overshoot_rise_mv = 1.1202, temp=-40: undershoot_fall_mv = 12.037, temp=-40: refh_charge_rise_pc = 0.41675, temp=-40: refh_peak_rise_ma = 0.30617, temp=-40: refl_charge_rise_pc = -0.0077855, temp=-40: refl_peak_rise_ma = 0.030974, temp=-40: refh_charge_fall_pc = 0.027718, temp=-40: refh_peak_fall_ma = 0.029999, temp=-40: refl_charge_fall_pc = -0.44277, temp=-40: refl_peak_fall_ma = -0.41685
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - fs_hot
     - iavdd_avg = 6.4893e-05, ibias_avg = 3.0371e-06, itail_avg = 1.7261e-05, istage2_avg = 2.8651e-05, iavdd_ua = 64.893, ibias_ua = 3.0371, itail_ua = 17.261, istage2_ua = 28.651, settle_rise_us = 0.64121, settle_fall_us = 0.60399, settle_us = 0.64121, slew_rise_vus = 3.7983, slew_fall_vus = 4.2783, overshoot_rise_mv = 3.1419, undershoot_fall_mv = 17.541, refh_charge_rise_pc = 0.41846, refh_peak_rise_ma = 0.22306, refl_charge_rise_pc = -0.0033716, refl_peak_rise_ma = 0.024692, refh_charge_fall_pc = 0.029517, refh_peak_fall_ma = 0.01792, refl_charge_fall_pc = -0.44849, refl_peak_fall_ma = -0.29221, temp=-40: iavdd_avg = 4.3099e-05, temp=-40: ibias_avg = 2.0827e-06, temp=-40: itail_avg = 1.1866e-05, temp=-40: istage2_avg = 1.7806e-05, temp=-40: iavdd_ua = 43.099, temp=-40: ibias_ua = 2.0827, temp=-40: itail_ua = 11.866, temp=-40: istage2_ua = 17.806, temp=-40: settle_rise_us = 0.47693, temp=-40: settle_fall_us = 0.55587, temp=-40: settle_us = 0.55587, temp=-40: slew_rise_vus = 3.2765, temp=-40: slew_fall_vus = 3.5198, temp=-40: overshoot_rise_mv = 1.1202, temp=-40: undershoot_fall_mv = 12.037, temp=-40: refh_charge_rise_pc = 0.41675, temp=-40: refh_peak_rise_ma = 0.30617, temp=-40: refl_charge_rise_pc = -0.0077855, temp=-40: refl_peak_rise_ma = 0.030974, temp=-40: refh_charge_fall_pc = 0.027718, temp=-40: refh_peak_fall_ma = 0.029999, temp=-40: refl_charge_fall_pc = -0.44277, temp=-40: refl_peak_fall_ma = -0.41685
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - typical_bcs
     - iavdd_avg = 6.1455e-05, ibias_avg = 2.9103e-06, itail_avg = 1.6594e-05, istage2_avg = 2.6537e-05, iavdd_ua = 61.455, ibias_ua = 2.9103, itail_ua = 16.594, istage2_ua = 26.537, settle_rise_us = 0.45731, settle_fall_us = 0.452, settle_us = 0.45731, slew_rise_vus = 4.8041, slew_fall_vus = 5.0644, overshoot_rise_mv = 2.1887, undershoot_fall_mv = 16.255, refh_charge_rise_pc = 0.41529, refh_peak_rise_ma = 0.29995, refl_charge_rise_pc = -0.0062561, refl_peak_rise_ma = 0.032903, refh_charge_fall_pc = 0.028634, refh_peak_fall_ma = 0.032335, refl_charge_fall_pc = -0.44366, refl_peak_fall_ma = -0.39987, temp=-40: iavdd_avg = 5.2437e-05, temp=-40: ibias_avg = 2.5242e-06, temp=-40: itail_avg = 1.4412e-05, temp=-40: istage2_avg = 2.1914e-05, temp=-40: iavdd_ua = 52.437, temp=-40: ibias_ua = 2.5242, temp=-40: itail_ua = 14.412, temp=-40: istage2_ua = 21.914, temp=-40: settle_rise_us = 0.36309, temp=-40: settle_fall_us = 0.4366, temp=-40: settle_us = 0.4366, temp=-40: slew_rise_vus = 4.4292, temp=-40: slew_fall_vus = 4.6144, temp=-40: overshoot_rise_mv = 1.3634, temp=-40: undershoot_fall_mv = 14.112, temp=-40: refh_charge_rise_pc = 0.4143, temp=-40: refh_peak_rise_ma = 0.34279, temp=-40: refl_charge_rise_pc = -0.0065026, temp=-40: refl_peak_rise_ma = 0.035847, temp=-40: refh_charge_fall_pc = 0.028797, temp=-40: refh_peak_fall_ma = 0.040817, temp=-40: refl_charge_fall_pc = -0.44248, temp=-40: refl_peak_fall_ma = -0.46308
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - settle
     - typical_wcs
     - iavdd_avg = 4.5125e-05, ibias_avg = 2.1148e-06, itail_avg = 1.2091e-05, istage2_avg = 1.9481e-05, iavdd_ua = 45.125, ibias_ua = 2.1148, itail_ua = 12.091, istage2_ua = 19.481, settle_rise_us = 0.5592, settle_fall_us = 0.66787, settle_us = 0.66787, slew_rise_vus = 2.9949, slew_fall_vus = 3.1804, overshoot_rise_mv = 1.1791, undershoot_fall_mv = 11.202, refh_charge_rise_pc = 0.41495, refh_peak_rise_ma = 0.27587, refl_charge_rise_pc = -0.0065699, refl_peak_rise_ma = 0.030239, refh_charge_fall_pc = 0.02879, refh_peak_fall_ma = 0.031062, refl_charge_fall_pc = -0.44339, refl_peak_fall_ma = -0.37169, temp=-40: iavdd_avg = 3.8804e-05, temp=-40: ibias_avg = 1.8449e-06, temp=-40: itail_avg = 1.0563e-05, temp=-40: istage2_avg = 1.6198e-05, temp=-40: iavdd_ua = 38.804, temp=-40: ibias_ua = 1.8449, temp=-40: itail_ua = 10.563, temp=-40: istage2_ua = 16.198, temp=-40: settle_rise_us = 0.57269, temp=-40: settle_fall_us = 0.65195, temp=-40: settle_us = 0.65195, temp=-40: slew_rise_vus = 2.7062, temp=-40: slew_fall_vus = 2.8637, temp=-40: overshoot_rise_mv = 0.59039, temp=-40: undershoot_fall_mv = 9.6738, temp=-40: refh_charge_rise_pc = 0.4141, temp=-40: refh_peak_rise_ma = 0.31163, temp=-40: refl_charge_rise_pc = -0.0067738, temp=-40: refl_peak_rise_ma = 0.032719, temp=-40: refh_charge_fall_pc = 0.028918, temp=-40: refh_peak_fall_ma = 0.03916, temp=-40: refl_charge_fall_pc = -0.4424, temp=-40: refl_peak_fall_ma = -0.43096
     - settle met on the schematic; settle_fast_cold met on the schematic
   * - wake
     - fast_cold
     - bgood_at = 2.1141e-06, swen_at = 4.5009e-06, ready_at = 5.5009e-06, vfb_at_swen = 1.0805, vout_at_ready = 1.0805, bgood_us = 0.11413, swen_us = 2.5009, ready_us = 3.5009, ready_error_lsb = -0.19482, wake_final_error_lsb = -0.1949, wake_us = 2.7773, refh_charge_wake_pc = 43.447, refh_peak_wake_ma = 0.14971, refl_charge_wake_pc = -42.876, refl_peak_wake_ma = 0.04244, temp=-40: bgood_at = 2.1141e-06, temp=-40: swen_at = 4.5009e-06, temp=-40: ready_at = 5.5009e-06, temp=-40: vfb_at_swen = 1.0805, temp=-40: vout_at_ready = 1.0805, temp=-40: bgood_us = 0.11413, temp=-40: swen_us = 2.5009, temp=-40: ready_us = 3.5009, temp=-40: ready_error_lsb = -0.19482, temp=-40: wake_final_error_lsb = -0.1949, temp=-40: wake_us = 2.7773, temp=-40: refh_charge_wake_pc = 43.447, temp=-40: refh_peak_wake_ma = 0.14971, temp=-40: refl_charge_wake_pc = -42.876, temp=-40: refl_peak_wake_ma = 0.04244
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - fast_hot_low
     - bgood_at = 2.1228e-06, swen_at = 4.501e-06, ready_at = 5.501e-06, vfb_at_swen = 1.0798, vout_at_ready = 1.0798, bgood_us = 0.12277, swen_us = 2.501, ready_us = 3.501, ready_error_lsb = -0.3671, wake_final_error_lsb = -0.36724, wake_us = 2.8751, refh_charge_wake_pc = 42.65, refh_peak_wake_ma = 0.098355, refl_charge_wake_pc = -42.111, refl_peak_wake_ma = 0.022485, temp=-40: bgood_at = 2.1239e-06, temp=-40: swen_at = 4.501e-06, temp=-40: ready_at = 5.501e-06, temp=-40: vfb_at_swen = 1.0803, temp=-40: vout_at_ready = 1.0803, temp=-40: bgood_us = 0.12391, temp=-40: swen_us = 2.501, temp=-40: ready_us = 3.501, temp=-40: ready_error_lsb = -0.23629, temp=-40: wake_final_error_lsb = -0.23616, temp=-40: wake_us = 2.7729, temp=-40: refh_charge_wake_pc = 43.471, temp=-40: refh_peak_wake_ma = 0.12295, temp=-40: refl_charge_wake_pc = -42.866, temp=-40: refl_peak_wake_ma = 0.030923
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - sf_cold
     - bgood_at = 2.1515e-06, swen_at = 4.5012e-06, ready_at = 5.5012e-06, vfb_at_swen = 1.0803, vout_at_ready = 1.0803, bgood_us = 0.15151, swen_us = 2.5012, ready_us = 3.5012, ready_error_lsb = -0.24166, wake_final_error_lsb = -0.24159, wake_us = 2.7612, refh_charge_wake_pc = 39.429, refh_peak_wake_ma = 0.10765, refl_charge_wake_pc = -38.852, refl_peak_wake_ma = 0.024634, temp=-40: bgood_at = 2.1515e-06, temp=-40: swen_at = 4.5012e-06, temp=-40: ready_at = 5.5012e-06, temp=-40: vfb_at_swen = 1.0803, temp=-40: vout_at_ready = 1.0803, temp=-40: bgood_us = 0.15151, temp=-40: swen_us = 2.5012, temp=-40: ready_us = 3.5012, temp=-40: ready_error_lsb = -0.24166, temp=-40: wake_final_error_lsb = -0.24159, temp=-40: wake_us = 2.7612, temp=-40: refh_charge_wake_pc = 39.429, temp=-40: refh_peak_wake_ma = 0.10765, temp=-40: refl_charge_wake_pc = -38.852, temp=-40: refl_peak_wake_ma = 0.024634
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - sf_hot
     - bgood_at = 2.1391e-06, swen_at = 4.5011e-06, ready_at = 5.5011e-06, vfb_at_swen = 1.0798, vout_at_ready = 1.0798, bgood_us = 0.13915, swen_us = 2.5011, ready_us = 3.5011, ready_error_lsb = -0.36275, wake_final_error_lsb = -0.36258, wake_us = 2.9842, refh_charge_wake_pc = 38.669, refh_peak_wake_ma = 0.086149, refl_charge_wake_pc = -38.108, refl_peak_wake_ma = 0.01809, temp=-40: bgood_at = 2.1515e-06, temp=-40: swen_at = 4.5012e-06, temp=-40: ready_at = 5.5012e-06, temp=-40: vfb_at_swen = 1.0803, temp=-40: vout_at_ready = 1.0803, temp=-40: bgood_us = 0.15151, temp=-40: swen_us = 2.5012, temp=-40: ready_us = 3.5012, temp=-40: ready_error_lsb = -0.24166, temp=-40: wake_final_error_lsb = -0.24159, temp=-40: wake_us = 2.7612, temp=-40: refh_charge_wake_pc = 39.429, temp=-40: refh_peak_wake_ma = 0.10765, temp=-40: refl_charge_wake_pc = -38.852, temp=-40: refl_peak_wake_ma = 0.024634
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - fs_cold
     - bgood_at = 2.1464e-06, swen_at = 4.5011e-06, ready_at = 5.5011e-06, vfb_at_swen = 1.0803, vout_at_ready = 1.0803, bgood_us = 0.14638, swen_us = 2.5011, ready_us = 3.5011, ready_error_lsb = -0.2327, wake_final_error_lsb = -0.23269, wake_us = 2.8272, refh_charge_wake_pc = 39.378, refh_peak_wake_ma = 0.10405, refl_charge_wake_pc = -38.872, refl_peak_wake_ma = 0.026796, temp=-40: bgood_at = 2.1464e-06, temp=-40: swen_at = 4.5011e-06, temp=-40: ready_at = 5.5011e-06, temp=-40: vfb_at_swen = 1.0803, temp=-40: vout_at_ready = 1.0803, temp=-40: bgood_us = 0.14638, temp=-40: swen_us = 2.5011, temp=-40: ready_us = 3.5011, temp=-40: ready_error_lsb = -0.2327, temp=-40: wake_final_error_lsb = -0.23269, temp=-40: wake_us = 2.8272, temp=-40: refh_charge_wake_pc = 39.378, temp=-40: refh_peak_wake_ma = 0.10405, temp=-40: refl_charge_wake_pc = -38.872, temp=-40: refl_peak_wake_ma = 0.026796
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - fs_hot
     - bgood_at = 2.1588e-06, swen_at = 4.5011e-06, ready_at = 5.5011e-06, vfb_at_swen = 1.0799, vout_at_ready = 1.0799, bgood_us = 0.15877, swen_us = 2.5011, ready_us = 3.5011, ready_error_lsb = -0.35814, wake_final_error_lsb = -0.35829, wake_us = 2.9679, refh_charge_wake_pc = 38.661, refh_peak_wake_ma = 0.083795, refl_charge_wake_pc = -38.119, refl_peak_wake_ma = 0.019547, temp=-40: bgood_at = 2.1464e-06, temp=-40: swen_at = 4.5011e-06, temp=-40: ready_at = 5.5011e-06, temp=-40: vfb_at_swen = 1.0803, temp=-40: vout_at_ready = 1.0803, temp=-40: bgood_us = 0.14638, temp=-40: swen_us = 2.5011, temp=-40: ready_us = 3.5011, temp=-40: ready_error_lsb = -0.2327, temp=-40: wake_final_error_lsb = -0.23269, temp=-40: wake_us = 2.8272, temp=-40: refh_charge_wake_pc = 39.378, temp=-40: refh_peak_wake_ma = 0.10405, temp=-40: refl_charge_wake_pc = -38.872, temp=-40: refl_peak_wake_ma = 0.026796
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - typical_bcs
     - bgood_at = 2.1336e-06, swen_at = 4.501e-06, ready_at = 5.501e-06, vfb_at_swen = 1.0802, vout_at_ready = 1.0802, bgood_us = 0.1336, swen_us = 2.501, ready_us = 3.501, ready_error_lsb = -0.2665, wake_final_error_lsb = -0.26654, wake_us = 2.7195, refh_charge_wake_pc = 43.205, refh_peak_wake_ma = 0.11606, refl_charge_wake_pc = -42.674, refl_peak_wake_ma = 0.02856, temp=-40: bgood_at = 2.1268e-06, temp=-40: swen_at = 4.501e-06, temp=-40: ready_at = 5.501e-06, temp=-40: vfb_at_swen = 1.0804, temp=-40: vout_at_ready = 1.0804, temp=-40: bgood_us = 0.1268, temp=-40: swen_us = 2.501, temp=-40: ready_us = 3.501, temp=-40: ready_error_lsb = -0.22349, temp=-40: wake_final_error_lsb = -0.22361, temp=-40: wake_us = 2.7686, temp=-40: refh_charge_wake_pc = 43.395, temp=-40: refh_peak_wake_ma = 0.12862, temp=-40: refl_charge_wake_pc = -42.884, temp=-40: refl_peak_wake_ma = 0.031778
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - wake
     - typical_wcs
     - bgood_at = 2.169e-06, swen_at = 4.5011e-06, ready_at = 5.5011e-06, vfb_at_swen = 1.0804, vout_at_ready = 1.0804, bgood_us = 0.16903, swen_us = 2.5011, ready_us = 3.5011, ready_error_lsb = -0.22554, wake_final_error_lsb = -0.22489, wake_us = 2.8681, refh_charge_wake_pc = 35.888, refh_peak_wake_ma = 0.10061, refl_charge_wake_pc = -35.338, refl_peak_wake_ma = 0.026912, temp=-40: bgood_at = 2.1609e-06, temp=-40: swen_at = 4.5011e-06, temp=-40: ready_at = 5.5011e-06, temp=-40: vfb_at_swen = 1.0805, temp=-40: vout_at_ready = 1.0805, temp=-40: bgood_us = 0.16094, temp=-40: swen_us = 2.5011, temp=-40: ready_us = 3.5011, temp=-40: ready_error_lsb = -0.19174, temp=-40: wake_final_error_lsb = -0.19154, temp=-40: wake_us = 2.8964, temp=-40: refh_charge_wake_pc = 36.071, temp=-40: refh_peak_wake_ma = 0.11263, temp=-40: refl_charge_wake_pc = -35.544, temp=-40: refl_peak_wake_ma = 0.029892
     - wake met on the schematic; wake_stretch met on the schematic; wake_fast_cold met on the schematic; wake_ready met on the schematic
   * - linearity
     - fast_cold
     - dnl_lsb = 0.00014217, inl_lsb = 0.0025954
     - none
   * - linearity
     - fast_hot_low
     - dnl_lsb = 0.0012649, inl_lsb = 0.031245
     - none
   * - linearity
     - sf_cold
     - dnl_lsb = 0.00015574, inl_lsb = 0.002962
     - none
   * - linearity
     - sf_hot
     - dnl_lsb = 0.0012371, inl_lsb = 0.048551
     - none
   * - linearity
     - fs_cold
     - dnl_lsb = 0.00015287, inl_lsb = 0.0011675
     - none
   * - linearity
     - fs_hot
     - dnl_lsb = 0.0010965, inl_lsb = 0.017974
     - none
   * - linearity
     - typical_bcs
     - dnl_lsb = 0.00013914, inl_lsb = 0.0053381
     - none
   * - linearity
     - typical_wcs
     - dnl_lsb = 0.00014746, inl_lsb = 0.0026282
     - none

Runs that failed: none.

Rows missed: none.
