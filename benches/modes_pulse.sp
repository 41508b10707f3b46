pulvid power-down pulse while active

.include ../spice/pulvid.spice

* supplies up from the start: the run starts from the operating point in power-down,
* which is the state after a power-down of any length
VAVDD avdd 0 {vdd}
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

* power-down released at 1 us, READY high from about 4.5 us, then a 300 ns pulse from 5 us
* The 4 MHz clock runs from 0.5 us.
VPD pd_src 0 PWL(0 {dvdd} 1u {dvdd} 1.001u 0 5u 0 5.001u {dvdd} 5.3u {dvdd} 5.301u 0)
VCLK clk_src 0 PULSE(0 {dvdd} 0.5u 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(xdut.swen) v(xdut.bgood_n) v(xdut.xana.xdac.xpath.vfb)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
* time steps of 5 ns from 0.5 us before the release, as in the wake-up bench
VSTEP step 0 PULSE(0 1 0.5u 5n 5n 0 10n 900)
.tran 2n 9.5u 0 100n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ready.txt v(vout) v(ready) v(dvdd)

* first wake-up, timed from the release of PD at 1 us
let half = vecmax(v(dvdd)) / 2
meas tran ready_at when v(ready)=$&half rise=1 from=1u
let ready_us = (ready_at - 1e-6) * 1e6

* READY and the switch fall with the pulse, and the pull-down takes VOUT towards VSS
meas tran pulse_ready_at when v(ready)=$&half fall=1 from=5u
meas tran pulse_swen_fall_at when v(xdut.swen)=$&half fall=1 from=5u
meas tran pulse_vout_end find v(vout) at=5.3u
let pulse_ready_ns = (pulse_ready_at - 5e-6) * 1e9
let pulse_swen_ns = (pulse_swen_fall_at - 5e-6) * 1e9
let pulse_vout_mv = pulse_vout_end * 1000

* re-wake a whole count after the pulse ends at 5.3 us
meas tran rewake_swen_at when v(xdut.swen)=$&half rise=1 from=5.3u
meas tran rewake_ready_at when v(ready)=$&half rise=1 from=5.3u
meas tran vout_at_rewake find v(vout) when v(ready)=$&half rise=1 from=5.3u
let rewake_swen_us = (rewake_swen_at - 5.3e-6) * 1e6
let rewake_ready_us = (rewake_ready_at - 5.3e-6) * 1e6
let rewake_error_lsb = (vout_at_rewake - 0.3 - 200 / 256) * 256
print ready_us pulse_ready_ns pulse_swen_ns pulse_vout_mv rewake_swen_us rewake_ready_us rewake_error_lsb
.endc
.end
