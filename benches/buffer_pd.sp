pulvid buffer power-down current

* supplies
VAVDD avdd 0 {vdd}

* power-down and switch open, through their driver resistance
* The bias block is cut in power-down, so IBIAS sees only the buffer's own clamp.
VEN en_src 0 0
VENB enb_src 0 {vdd}
VSWEN swen_src 0 0
VSWENB swenb_src 0 {vdd}
XREN en_src en 0 rppd w=0.5u l=2u m=1 b=0
XRENB enb_src enb 0 rppd w=0.5u l=2u m=1 b=0
XRSWEN swen_src swen 0 rppd w=0.5u l=2u m=1 b=0
XRSWENB swenb_src swenb 0 rppd w=0.5u l=2u m=1 b=0

* top tap through 30 kohm
VIN vsrc 0 1.3
XRIN vsrc inp 0 rppd w=1u l=115u m=1 b=0

* buffer in unity gain, 20 pF load
X1 inp vfb vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer
XCL vout 0 cap_cmim w=115.47u l=115.47u m=1

.control
save v(vout) v(vfb) i(vavdd) i(venb) i(vswenb)
tran 10n 20u 0 100n

* supply and control-high current, averaged once settled
let isupply = -(i(vavdd) + i(venb) + i(vswenb))
meas tran ipd_avg avg isupply from=10u to=20u
let ipd_na = 1e9 * ipd_avg
meas tran vout_end find v(vout) at=20u
meas tran vfb_end find v(vfb) at=20u
let vout_pd_mv = 1000 * vout_end
let vfb_pd_mv = 1000 * vfb_end
print ipd_na vout_pd_mv vfb_pd_mv
.endc
.end
