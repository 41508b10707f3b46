pulvid wake-up

.include ../spice/pulvid.spice

* supplies up from the start: the run starts from the operating point in power-down,
* which is the state after a power-down of any length
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm, and 5 pF at each pin, with the pin currents
VREFH refh_src 0 1.3
XRREFH refh_src refh_pin 0 rppd w=10u l=1.8u b=0 m=1
XCREFH refh_pin 0 cap_cmim w=57.7u l=57.7u m=1
VIREFH refh_pin vrefh 0
VREFL refl_src 0 0.3
XRREFL refl_src refl_pin 0 rppd w=10u l=1.8u b=0 m=1
XCREFL refl_pin 0 cap_cmim w=57.7u l=57.7u m=1
VIREFL refl_pin vrefl 0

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

* power-down released at 2 us
* The 4 MHz clock starts 1 us ahead of the release; its phase against the release is a parameter.
.param clk_phase=0
VPD pd_src 0 PWL(0 {dvdd} 2u {dvdd} 2.001u 0)
VCLK clk_src 0 PULSE(0 {dvdd} {1u + clk_phase} 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(xdut.swen) v(xdut.bgood_n) v(xdut.xana.xdac.xpath.vfb) i(vavdd) i(virefh) i(virefl)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
* steps of at most 5 ns, where longer ones stopped runs at the release
* A pulse source forcing a breakpoint every 5 ns from 1.5 us took 1.8 times as long at slow_cold.
.tran 2n 6.5u 0 5n

.control
set wr_singlescale
set wr_vecnames
run
let irefh = i(virefh)
let irefl = i(virefl)
wrdata wake.txt v(vout) irefh irefl v(ready) v(xdut.swen) v(xdut.bgood_n) v(dvdd)

* sequence, timed from the release of PD at 2 us
let half = vecmax(v(dvdd)) / 2
meas tran bgood_at when v(xdut.bgood_n)=$&half fall=1 from=2u
meas tran swen_at when v(xdut.swen)=$&half rise=1 from=2u
meas tran ready_at when v(ready)=$&half rise=1 from=2u
meas tran vfb_at_swen find v(xdut.xana.xdac.xpath.vfb) when v(xdut.swen)=$&half rise=1 from=2u
meas tran vout_at_ready find v(vout) when v(ready)=$&half rise=1 from=2u
let bgood_us = (bgood_at - 2e-6) * 1e6
let swen_us = (swen_at - 2e-6) * 1e6
let ready_us = (ready_at - 2e-6) * 1e6
let ready_error_lsb = (vout_at_ready - 0.3 - 200 / 256) * 256
print bgood_us swen_us ready_us vfb_at_swen ready_error_lsb
.endc
.end
