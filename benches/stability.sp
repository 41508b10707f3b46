pulvid buffer loop stability

* supplies
VAVDD avdd 0 {vdd}

* reference through its source impedance, about 54 ohm, and 5 pF at the pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1

* bias block feeding the buffer, BGOOD into its down-shifter
XBIAS vrefh ibias bgood en enb avdd 0 pulvid_bias
XDSH bgood bgood_n dvdd 0 pulvid_dshift

* power-down released and switch closed through the fail-safe level shifters
.param swen_level = 1
VDVDD dvdd 0 {dvdd}
VPDN pdn_src 0 {dvdd}
VSW sw_src 0 {dvdd * swen_level}
XRPDN pdn_src pdn 0 rppd w=0.5u l=2u m=1 b=0
XRSW sw_src sw 0 rppd w=0.5u l=2u m=1 b=0
XLSPD pdn en enb dvdd avdd 0 pulvid_lshift_fs
XLSSW sw swen swenb dvdd avdd 0 pulvid_lshift_fs

* mid-scale tap through 30 kohm
VIN vsrc 0 0.8
XRIN vsrc inp 0 rppd w=1u l=115u m=1 b=0

* buffer with the loop broken between VFB and INN, 20 pF at VOUT
X1 inp inn vfb vout ibias en enb swen swenb avdd 0 pulvid_buffer
XCL vout 0 cap_cmim w=115.47u l=115.47u m=1

* double-injection probe
VPROBE inn vfb DC 0 AC 1
IPROBE 0 inn DC 0 AC 0

.control
save v(inn) v(vfb) vprobe#branch

* switch closed, voltage then current injection
* The two runs combine as Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2),
* so the loading on both sides of the break is kept.
ac dec 20 0.1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g
let tv = -ac1.v(vfb) / ac1.v(inn)
let iy = -vprobe#branch
let ti = -iy / (iy + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_closed when loop_db=0 fall=1
meas ac phase_closed find loop_deg when loop_db=0 fall=1
meas ac gain_closed_db find loop_db at=0.1
let pm_closed_deg = 180 + phase_closed

* switch open
alterparam swen_level = 0
reset
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 0.1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 1g
let tv = -ac3.v(vfb) / ac3.v(inn)
let iy = -vprobe#branch
let ti = -iy / (iy + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_open when loop_db=0 fall=1
meas ac phase_open find loop_deg when loop_db=0 fall=1
let pm_open_deg = 180 + phase_open

let pm_closed_deg = ac2.pm_closed_deg
let pm_deg = min(pm_closed_deg, pm_open_deg)
let gain_db = ac2.gain_closed_db
let ugf_mhz = ac2.ugf_closed / 1e6
let ugf_open_mhz = ugf_open / 1e6
print pm_closed_deg pm_open_deg pm_deg gain_db ugf_mhz ugf_open_mhz
.endc
.end
