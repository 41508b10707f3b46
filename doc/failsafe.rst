Fail-safe shifters on a slow ramp and a loss of DVDD
====================================================

The PD and SWEN shifter (pulvid_lshift_fs) alone, with pulvid_inv loads and IN held low through 1.2 kohm, run by make failsafe with five mismatch samples at each corner. lshift_failsafe_dc sweeps AVDD from 0 V to the corner's supply at DC with DVDD at 0 V, and then runs 2 ms from the operating point there. lshift_failsafe_slow ramps AVDD to the corner's supply in 1 ms with DVDD at 0 V. lshift_failsafe_loss starts active (DVDD and IN high) and takes DVDD and IN to 0 V in 1 us at 10 us, and safe_us is the time from the start of that fall to OUT falling through half of AVDD.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Rows
   * - lshift_failsafe_dc
     - typical
     - out_dc_v = 7.2046e-10..8.2218e-10(sigma 4.28e-11), outb_dc_drop_v = 4.744e-08..9.6218e-08(sigma 2.16e-08), out_op_v = 7.2187e-10..8.236e-10(sigma 4.03e-11), outb_op_v = 3.3, out_end_v = 7.2187e-10..8.236e-10(sigma 4.03e-11), outb_end_v = 3.3, iend = 1.8901e-10..1.8913e-10(sigma 5.55e-14), outb_end_drop_v = 4.4409e-16, iavdd_end_na = 0.18901..0.18913(sigma 5.55e-05)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_dc
     - slow_cold
     - out_dc_v = 7.877e-12..7.9457e-12(sigma 2.85e-14), outb_dc_drop_v = 5.2009e-08..1.0525e-07(sigma 2.36e-08), out_op_v = 7.878e-12..7.9466e-12(sigma 2.69e-14), outb_op_v = 3, out_end_v = 7.8778e-12..7.9466e-12(sigma 2.69e-14), outb_end_v = 3, iend = 1.71e-10..1.7101e-10(sigma 6.25e-15), outb_end_drop_v = 4.4409e-16, iavdd_end_na = 0.171..0.17101(sigma 6.25e-06)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_dc
     - slow_hot
     - out_dc_v = 7.9365e-08..9.8231e-08(sigma 7.94e-09), outb_dc_drop_v = 1.0694e-07..1.3005e-07(sigma 1.04e-08), out_op_v = 7.9374e-08..9.8241e-08(sigma 7.49e-09), outb_op_v = 3, out_end_v = 7.9374e-08..9.8241e-08(sigma 7.49e-09), outb_end_v = 3, iend = 2.3384e-10..2.4167e-10(sigma 3.23e-12), outb_end_drop_v = 4.4409e-16, iavdd_end_na = 0.23384..0.24167(sigma 0.00323)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_dc
     - fast_hot
     - out_dc_v = 5.2886e-07..6.9937e-07(sigma 6.98e-08), outb_dc_drop_v = 6.081e-07..9.8899e-07(sigma 1.74e-07), out_op_v = 5.2894e-07..6.9946e-07(sigma 6.59e-08), outb_op_v = 3.6, out_end_v = 5.2894e-07..6.9946e-07(sigma 6.59e-08), outb_end_v = 3.6, iend = 1.1162e-09..1.2684e-09(sigma 6.45e-11), outb_end_drop_v = 1e-06, iavdd_end_na = 1.1162..1.2684(sigma 0.0645)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_dc
     - sf_hot
     - out_dc_v = 3.2627e-07..4.3428e-07(sigma 4.46e-08), outb_dc_drop_v = 1.0544e-07..1.4087e-07(sigma 1.61e-08), out_op_v = 3.2631e-07..4.3434e-07(sigma 4.2e-08), outb_op_v = 3, out_end_v = 3.2631e-07..4.3434e-07(sigma 4.2e-08), outb_end_v = 3, iend = 3.7842e-10..4.1143e-10(sigma 1.33e-11), outb_end_drop_v = 4.4409e-16, iavdd_end_na = 0.37842..0.41143(sigma 0.0133)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_dc
     - fs_hot
     - out_dc_v = 1.095e-07..1.3999e-07(sigma 1.27e-08), outb_dc_drop_v = 3.6688e-07..5.7401e-07(sigma 9.47e-08), out_op_v = 1.0951e-07..1.4e-07(sigma 1.2e-08), outb_op_v = 3..3(sigma 5.16e-07), out_end_v = 1.0951e-07..1.4e-07(sigma 1.2e-08), outb_end_v = 3..3(sigma 5.48e-07), iend = 4.471e-10..4.9298e-10(sigma 2.05e-11), outb_end_drop_v = 4.4409e-16..1e-06(sigma 5.48e-07), iavdd_end_na = 0.4471..0.49298(sigma 0.0205)
     - failsafe_dc_out met on the schematic; failsafe_dc_outb met on the schematic; failsafe_dc_settled met on the schematic
   * - lshift_failsafe_slow
     - typical
     - out_max_v = 0.016547..0.018201(sigma 0.000602), outb_min_v = 3.3, outb_drop_v = 1.4405e-07..1.5052e-07(sigma 2.52e-09), iend = -1.8915e-10..-1.89e-10(sigma 5.96e-14), iavdd_end_na = 0.189..0.18915(sigma 5.96e-05)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_slow
     - slow_cold
     - out_max_v = 0.023932..0.02699(sigma 0.00108), outb_min_v = 3, outb_drop_v = 1.5039e-07..1.5824e-07(sigma 3.06e-09), iend = -1.7103e-10..-1.7099e-10(sigma 1.64e-14), iavdd_end_na = 0.17099..0.17103(sigma 1.64e-05)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_slow
     - slow_hot
     - out_max_v = 0.020588..0.026255(sigma 0.00248), outb_min_v = 3, outb_drop_v = 2.4603e-07..2.712e-07(sigma 9.45e-09), iend = -2.4168e-10..-2.3382e-10(sigma 3.24e-12), iavdd_end_na = 0.23382..0.24168(sigma 0.00324)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_slow
     - fast_hot
     - out_max_v = 0.051461..0.13237(sigma 0.032), outb_min_v = 3.6, outb_drop_v = 7.5823e-07..1.1544e-06(sigma 1.7e-07), iend = -1.2684e-09..-1.1162e-09(sigma 6.44e-11), iavdd_end_na = 1.1162..1.2684(sigma 0.0644)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_slow
     - sf_hot
     - out_max_v = 0.066079..0.098087(sigma 0.013), outb_min_v = 3, outb_drop_v = 2.4204e-07..2.8714e-07(sigma 1.83e-08), iend = -4.1145e-10..-3.7839e-10(sigma 1.33e-11), iavdd_end_na = 0.37839..0.41145(sigma 0.0133)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_slow
     - fs_hot
     - out_max_v = 0.012328..0.0197(sigma 0.00299), outb_min_v = 3..3(sigma 5.16e-07), outb_drop_v = 5.7986e-07..8.2857e-07(sigma 1.07e-07), iend = -4.9296e-10..-4.4713e-10(sigma 2.05e-11), iavdd_end_na = 0.44713..0.49296(sigma 0.0205)
     - failsafe_slow_out met on the schematic; failsafe_slow_outb met on the schematic; failsafe_slow_current met on the schematic
   * - lshift_failsafe_loss
     - typical
     - out_active_v = 3.3, safe_at = 1.1879e-05..1.1912e-05(sigma 1.33e-08), out_end_v = 7.2187e-10..8.236e-10(sigma 4.03e-11), outb_end_v = 3.3, iend = -1.8915e-10..-1.8899e-10(sigma 6.48e-14), safe_us = 1.8785..1.9122(sigma 0.0133), outb_drop_v = 4.4409e-16, iavdd_end_na = 0.18899..0.18915(sigma 6.48e-05)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic
   * - lshift_failsafe_loss
     - slow_cold
     - out_active_v = 3, safe_at = 1.1755e-05..1.1783e-05(sigma 1.1e-08), out_end_v = 7.8777e-12..7.9468e-12(sigma 2.69e-14), outb_end_v = 3, iend = -1.7104e-10..-1.71e-10(sigma 1.27e-14), safe_us = 1.7549..1.7827(sigma 0.011), outb_drop_v = 4.4409e-16, iavdd_end_na = 0.171..0.17104(sigma 1.27e-05)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic
   * - lshift_failsafe_loss
     - slow_hot
     - out_active_v = 3, safe_at = 1.2933e-05..1.2986e-05(sigma 2.08e-08), out_end_v = 7.9374e-08..9.8241e-08(sigma 7.49e-09), outb_end_v = 3, iend = -2.4169e-10..-2.3383e-10(sigma 3.24e-12), safe_us = 2.9332..2.9857(sigma 0.0208), outb_drop_v = 4.4409e-16, iavdd_end_na = 0.23383..0.24169(sigma 0.00324)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic
   * - lshift_failsafe_loss
     - fast_hot
     - out_active_v = 3.6, safe_at = 1.2179e-05..1.2222e-05(sigma 1.77e-08), out_end_v = 5.2894e-07..6.9946e-07(sigma 6.59e-08), outb_end_v = 3.6, iend = -1.2684e-09..-1.1162e-09(sigma 6.45e-11), safe_us = 2.1787..2.2225(sigma 0.0177), outb_drop_v = 1e-06, iavdd_end_na = 1.1162..1.2684(sigma 0.0645)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic
   * - lshift_failsafe_loss
     - sf_hot
     - out_active_v = 3, safe_at = 1.2668e-05..1.2722e-05(sigma 2.23e-08), out_end_v = 3.2631e-07..4.3434e-07(sigma 4.2e-08), outb_end_v = 3, iend = -4.1143e-10..-3.784e-10(sigma 1.33e-11), safe_us = 2.6675..2.7218(sigma 0.0223), outb_drop_v = 4.4409e-16, iavdd_end_na = 0.3784..0.41143(sigma 0.0133)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic
   * - lshift_failsafe_loss
     - fs_hot
     - out_active_v = 3..3(sigma 5.16e-07), safe_at = 1.2669e-05..1.2718e-05(sigma 1.89e-08), out_end_v = 1.0951e-07..1.4e-07(sigma 1.2e-08), outb_end_v = 3..3(sigma 5.48e-07), iend = -4.9297e-10..-4.4711e-10(sigma 2.05e-11), safe_us = 2.6693..2.7179(sigma 0.0189), outb_drop_v = 4.4409e-16..1e-06(sigma 5.48e-07), iavdd_end_na = 0.44711..0.49297(sigma 0.0205)
     - failsafe_loss_active met on the schematic; failsafe_loss_out met on the schematic; failsafe_loss_current met on the schematic

Runs that failed: none.

Rows missed: none.
