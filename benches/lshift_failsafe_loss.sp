fail-safe shifter losing DVDD while active

* AVDD up, DVDD and IN high until 10 us, then both fall in 1 us
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 PWL(0 {dvdd} 10u {dvdd} 11u 0)

* input follows DVDD through a kit resistor
VIN src 0 PWL(0 {dvdd} 10u {dvdd} 11u 0)
XRIN src in 0 rppd w=0.5u l=2u m=1 b=0

* shifter under test with hv inverter loads
X1 in out outb dvdd avdd 0 pulvid_lshift_fs
XL1 out loadout1 avdd 0 pulvid_inv
XL2 outb loadout2 avdd 0 pulvid_inv

.tran 10n 100u 0 100n

.control
run

* active before the loss
meas tran out_active_v find v(out) at=9u

* back in the safe state after it
let half = v(avdd)[0] / 2
meas tran safe_at when v(out)=$&half fall=1 from=10u
let safe_us = (safe_at - 10e-6) * 1e6
meas tran out_end_v find v(out) at=100u
meas tran outb_end_v find v(outb) at=100u
let outb_drop_v = v(avdd)[0] - outb_end_v
meas tran iend avg i(VAVDD) from=90u to=100u
let iavdd_end_na = -1e9 * iend
print out_active_v safe_us out_end_v outb_drop_v iavdd_end_na
.endc
.end
