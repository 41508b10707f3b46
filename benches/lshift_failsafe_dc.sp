fail-safe shifter at DC without DVDD, and a transient from that point

* AVDD at the corner's supply times the sweep source, DVDD off
VSWEEP sweep 0 1
EAVDD avdd_e 0 sweep 0 {vdd}
VAVDD avdd_e avdd 0
VDVDD dvdd 0 0

* input held low through a kit resistor
VIN src 0 0
XRIN src in 0 rppd w=0.5u l=2u m=1 b=0

* shifter under test with hv inverter loads
X1 in out outb dvdd avdd 0 pulvid_lshift_fs
XL1 out loadout1 avdd 0 pulvid_inv
XL2 outb loadout2 avdd 0 pulvid_inv

.control

* DC sweep of AVDD from 0 V, as a continuation from the unpowered state
dc VSWEEP 0 1 0.01
let last = length(v(out)) - 1
let out_dc_v = v(out)[last]
let outb_dc_drop_v = v(avdd)[last] - v(outb)[last]
print out_dc_v outb_dc_drop_v

* transient of 2 ms that starts from the operating point at the full supply
tran 1u 2m
meas tran out_op_v find v(out) at=0
meas tran outb_op_v find v(outb) at=0
meas tran out_end_v find v(out) at=2m
meas tran outb_end_v find v(outb) at=2m
meas tran iend find i(VAVDD) at=2m
let outb_end_drop_v = v(avdd)[0] - outb_end_v
let iavdd_end_na = 1e9 * iend
print out_op_v outb_op_v out_end_v outb_end_drop_v iavdd_end_na
.endc
.end
