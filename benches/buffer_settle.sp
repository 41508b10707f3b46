pulvid buffer full-scale step into 20 pF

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

* controls through their driver resistance, switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSWEN swen_src 0 {vdd}
VSWENB swenb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u m=1 b=0
XRENB enb_src enb 0 rppd w=0.5u l=2u m=1 b=0
XRSWEN swen_src swen 0 rppd w=0.5u l=2u m=1 b=0
XRSWENB swenb_src swenb 0 rppd w=0.5u l=2u m=1 b=0

* code 0 to 255 and back, through the 30 kohm tap
VIN vsrc 0 PULSE(0.3 1.2961 1u 2n 2n 5u 10u)
XRIN vsrc inp 0 rppd w=1u l=115u m=1 b=0

* buffer in unity gain, 20 pF load behind an ammeter
X1 inp vfb vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer
VCL vout vout_c 0
XCL vout_c 0 cap_cmim w=115.47u l=115.47u m=1

.control
save v(vsrc) v(vout) v(vfb) i(vcl) i(vavdd) @n.x1.xm2.nsg13_hv_pmos[ids] @n.x1.xm1.nsg13_hv_pmos[ids]
tran 1n 11u 0 4n

* quiescent currents before the step
meas tran ivdd_avg avg i(vavdd) from=0.5u to=0.95u
meas tran itail_avg avg @n.x1.xm2.nsg13_hv_pmos[ids] from=0.5u to=0.95u
meas tran ibias_avg avg @n.x1.xm1.nsg13_hv_pmos[ids] from=0.5u to=0.95u
let ivdd_ua = -1e6 * ivdd_avg
let itail_ua = 1e6 * abs(itail_avg)
let ibias_ua = 1e6 * abs(ibias_avg)

* settled levels at the end of each half
meas tran vout_high find v(vout) at=5.95u
meas tran vout_low find v(vout) at=10.95u

* settling to half an LSB, timed from the source edge
let tol = 1.953e-3
let out_rise = (abs(v(vout) - vout_high) gt tol) * (time gt 1u) * (time lt 6u)
let out_fall = (abs(v(vout) - vout_low) gt tol) * (time gt 6u) * (time lt 11u)
let settle_rise_us = 1e6 * (vecmax(out_rise * time) - 1u)
let settle_fall_us = 1e6 * (vecmax(out_fall * time) - 6u)
let settle_us = max(settle_rise_us, settle_fall_us)

* slew from 20 to 80 percent at VOUT
meas tran t20r when v(vout)=0.4992 rise=1 td=1u
meas tran t80r when v(vout)=1.0969 rise=1 td=1u
meas tran t80f when v(vout)=1.0969 fall=1 td=6u
meas tran t20f when v(vout)=0.4992 fall=1 td=6u
let slew_rise_vus = 0.5977 / (t80r - t20r) / 1e6
let slew_fall_vus = 0.5977 / (t20f - t80f) / 1e6

* switch resistance while the load charges
meas tran tsw_lo when v(vout)=0.4 rise=1 td=1u
meas tran tsw_hi when v(vout)=1.2 rise=1 td=1u
meas tran vfb_lo find v(vfb) at=tsw_lo
meas tran vfb_hi find v(vfb) at=tsw_hi
meas tran icl_lo find i(vcl) at=tsw_lo
meas tran icl_hi find i(vcl) at=tsw_hi
let rsw_lo_kohm = (vfb_lo - 0.4) / icl_lo / 1000
let rsw_hi_kohm = (vfb_hi - 1.2) / icl_hi / 1000

* peak load current
let iload_peak_ua = 1e6 * vecmax(abs(i(vcl)))

print settle_us settle_rise_us settle_fall_us slew_rise_vus slew_fall_vus
print ivdd_ua itail_ua ibias_ua iload_peak_ua rsw_lo_kohm rsw_hi_kohm
.endc
.end
