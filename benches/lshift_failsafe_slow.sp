fail-safe shifter on a 1 ms AVDD ramp without DVDD

* supplies, AVDD ramps in 1 ms while DVDD stays off
VAVDD avdd 0 PWL(0 0 1m {vdd} 1.05m {vdd})
VDVDD dvdd 0 0

* input held low through a kit resistor
VIN src 0 0
XRIN src in 0 rppd w=0.5u l=2u m=1 b=0

* shifter under test with hv inverter loads
X1 in out outb dvdd avdd 0 pulvid_lshift_fs
XL1 out loadout1 avdd 0 pulvid_inv
XL2 outb loadout2 avdd 0 pulvid_inv

.tran 100n 1.05m 0 1u

.control
run

* OUT low over the whole ramp, OUTB high once AVDD is up
meas tran out_max_v max v(out) from=0 to=1.05m
meas tran outb_min_v min v(outb) from=1m to=1.05m
let outb_drop = v(avdd) - v(outb)
meas tran outb_drop_v max outb_drop from=0.5m to=1.05m

* AVDD current after the ramp
meas tran iend avg i(VAVDD) from=1.03m to=1.05m
let iavdd_end_na = -1e9 * iend
print out_max_v outb_min_v outb_drop_v iavdd_end_na
.endc
.end
