pulvid clock request after a BGOOD dip

.include ../spice/pulvid.spice

* supplies up from the start: the run starts from the operating point in power-down
* AVDD dips to 1.2 V from 6 to 11 us, falling over 1 us and held for 3 us, which drops BGOOD.
VAVDD avdd 0 PWL(0 {vdd} 6u {vdd} 7u 1.2 10u 1.2 11u {vdd})
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm, and 5 pF at each pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 200 through 1.2 kohm drivers and 100 fF of route
* code schedule 0:200, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0)
VD1 d1_src 0 PWL(0 0)
VD2 d2_src 0 PWL(0 0)
VD3 d3_src 0 PWL(0 {dvdd})
VD4 d4_src 0 PWL(0 0)
VD5 d5_src 0 PWL(0 0)
VD6 d6_src 0 PWL(0 {dvdd})
VD7 d7_src 0 PWL(0 {dvdd})
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XCWD0 d0 0 cparasitic c=100f
XRD1 d1_src d1 0 rppd w=0.5u l=2u b=0 m=1
XCWD1 d1 0 cparasitic c=100f
XRD2 d2_src d2 0 rppd w=0.5u l=2u b=0 m=1
XCWD2 d2 0 cparasitic c=100f
XRD3 d3_src d3 0 rppd w=0.5u l=2u b=0 m=1
XCWD3 d3 0 cparasitic c=100f
XRD4 d4_src d4 0 rppd w=0.5u l=2u b=0 m=1
XCWD4 d4 0 cparasitic c=100f
XRD5 d5_src d5 0 rppd w=0.5u l=2u b=0 m=1
XCWD5 d5 0 cparasitic c=100f
XRD6 d6_src d6 0 rppd w=0.5u l=2u b=0 m=1
XCWD6 d6 0 cparasitic c=100f
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1
XCWD7 d7 0 cparasitic c=100f

* power-down released at 1 us
* The clock runs from 0.5 us and stops low at 5 us, once READY is high, and is restarted at 7.5 us,
* after READY has fallen in the dip, as a chip answers the clock request. Its two halves are in series.
VPD pd_src 0 PWL(0 {dvdd} 1u {dvdd} 1.001u 0)
VCLKA clk_mid 0 PULSE(0 {dvdd} 0.5u 1n 1n 124n 250n 18)
VCLKB clk_src clk_mid PULSE(0 {dvdd} 7.5u 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(clk) v(xdut.swen) v(xdut.bgood_n)
.options klu
.tran 2n 16u 0 5n

.control
run
let half = vecmax(v(dvdd)) / 2
let lsb = 1 / 256
let target = 0.3 + 200 * lsb

* READY and VOUT while the clock is stopped, before the dip
meas tran ready_first_at when v(ready)=$&half rise=1
meas tran stopped_ready_min_v min v(ready) from=5.2u to=6u
meas tran stopped_vout find v(vout) at=6u
let stopped_error_lsb = (stopped_vout - target) / lsb

* READY falls in the dip, before the clock restarts
meas tran ready_fall_at when v(ready)=$&half fall=1 from=6u
let ready_fall_us = (ready_fall_at - 6e-6) * 1e6
meas tran bgood_fall_at when v(xdut.bgood_n)=$&half rise=1 from=6u

* READY back a full count after BGOOD, on the restarted clock
meas tran bgood_back_at when v(xdut.bgood_n)=$&half fall=1 from=10u
meas tran ready_back_at when v(ready)=$&half rise=1 from=10u
meas tran vout_at_ready find v(vout) when v(ready)=$&half rise=1 from=10u
let ready_count_us = (ready_back_at - bgood_back_at) * 1e6
let ready_back_error_lsb = (vout_at_ready - target) / lsb
print ready_first_at stopped_ready_min_v stopped_error_lsb ready_fall_us ready_count_us ready_back_error_lsb
.endc
.end
