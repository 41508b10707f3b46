pulvid buffer unity-gain DC sweep

* supplies
VAVDD avdd 0 {vdd}

* stand-in bias
* The scale follows the corner's supply (3.0 V slow, 3.6 V fast) and is set so
* that the current lands near 0.55 and 1.3 of typical once the resistor's own
* corner and tempco are included. Set ibias_scale to sweep it.
.param ibias_scale = {vdd < 3.15 ? 0.59 : (vdd > 3.45 ? 1.13 : 1)}
.param ibias_target = {ibias_scale}
.param rbias_len = {(vdd - 1.1) / (2.5e-6 * ibias_target) / 260 * 1e-6}
XRB ibias 0 0 rppd w=1u l={rbias_len} m=1 b=0

* controls through their driver resistance
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSWEN swen_src 0 {vdd}
VSWENB swenb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u m=1 b=0
XRENB enb_src enb 0 rppd w=0.5u l=2u m=1 b=0
XRSWEN swen_src swen 0 rppd w=0.5u l=2u m=1 b=0
XRSWENB swenb_src swenb 0 rppd w=0.5u l=2u m=1 b=0

* tap through the string impedance, 30 kohm
VIN vsrc 0 0.8
XRIN vsrc inp 0 rppd w=1u l=115u m=1 b=0

* buffer in unity gain, 20 pF load
X1 inp vfb vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer
XCL vout 0 cap_cmim w=115.47u l=115.47u m=1

.control
save v(avdd) v(vsrc) v(vout) v(vfb) v(ibias) v(x1.tail) v(x1.gn) v(x1.dm) i(vavdd)
save @n.x1.xm11.nsg13_hv_nmos[vgt] @n.x1.xm1.nsg13_hv_pmos[ids]
save @n.x1.xm2.nsg13_hv_pmos[ids] @n.x1.xm34.nsg13_hv_pmos[ids] @n.x1.xm13.nsg13_hv_pmos[ids]
dc vin 0.25 1.35 0.002

* errors at VOUT
let err = 1000 * (v(vout) - v(vsrc))
meas dc err_lo_mv find err at=0.3
meas dc err_mid_mv find err at=0.8
meas dc err_hi_mv find err at=1.3
let err_in_range = abs(err) * (v(vsrc) ge 0.3) * (v(vsrc) le 1.3)
let err_max_mv = vecmax(err_in_range)

* headroom at both ends of the range
let vsd_left = v(x1.tail) - v(x1.dm)
let vsd_right = v(x1.tail) - v(x1.gn)
meas dc vsd_left_lo find vsd_left at=0.3
meas dc vsd_right_lo find vsd_right at=0.3
meas dc vsd_left_hi find vsd_left at=1.2961
meas dc vsd_right_hi find vsd_right at=1.2961
let pair_vsd_lo = min(vsd_left_lo, vsd_right_lo)
let pair_vsd_hi = min(vsd_left_hi, vsd_right_hi)
let tail_vsd = v(avdd) - v(x1.tail)
let vsd_pout = v(avdd) - v(vfb)
meas dc tail_vsd_hi find tail_vsd at=1.2961
meas dc vds_nout_lo find v(vfb) at=0.3
meas dc vsd_pout_hi find vsd_pout at=1.2961
meas dc mirror_vov_lo find @n.x1.xm11.nsg13_hv_nmos[vgt] at=0.3
meas dc mirror_vov_hi find @n.x1.xm11.nsg13_hv_nmos[vgt] at=1.2961

* quiescent currents at mid-scale
let ibias_all = 1e6 * abs(@n.x1.xm1.nsg13_hv_pmos[ids])
let itail_all = 1e6 * abs(@n.x1.xm2.nsg13_hv_pmos[ids])
let itail_ref = 1e6 * abs(@n.x1.xm34.nsg13_hv_pmos[ids])
let iout_all = 1e6 * abs(@n.x1.xm13.nsg13_hv_pmos[ids])
let istage2_all = 1e6 * abs(i(vavdd)) - itail_all - itail_ref - ibias_all
meas dc ibias_ua find ibias_all at=0.8
meas dc itail_ua find itail_all at=0.8
meas dc iout_ua find iout_all at=0.8
meas dc istage2_ua find istage2_all at=0.8

print err_max_mv pair_vsd_lo pair_vsd_hi
.endc
.end
