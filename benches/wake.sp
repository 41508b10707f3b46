pulvid wake-up

.include ../spice/pulvid.spice

* DVDD up in 1 us, then AVDD and the references, so that the run starts from rest
VAVDD avdd 0 PWL(0 0 1u 0 2u {vdd})
VDVDD dvdd 0 PWL(0 0 1u {dvdd})

* references through their source impedance, about 54 ohm, and 5 pF at each pin, with the pin currents
VREFH refh_src 0 PWL(0 0 1u 0 2u 1.3)
XRREFH refh_src refh_pin 0 rppd w=10u l=1.8u b=0 m=1
XCREFH refh_pin 0 cap_cmim w=57.7u l=57.7u m=1
VIREFH refh_pin vrefh 0
VREFL refl_src 0 PWL(0 0 1u 0 2u 0.3)
XRREFL refl_src refl_pin 0 rppd w=10u l=1.8u b=0 m=1
XCREFL refl_pin 0 cap_cmim w=57.7u l=57.7u m=1
VIREFL refl_pin vrefl 0

* code 200 through 1.2 kohm drivers
* code schedule 0:200 --ramp 1e-06, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0 1e-06 0)
VD1 d1_src 0 PWL(0 0 1e-06 0)
VD2 d2_src 0 PWL(0 0 1e-06 0)
VD3 d3_src 0 PWL(0 0 1e-06 {dvdd})
VD4 d4_src 0 PWL(0 0 1e-06 0)
VD5 d5_src 0 PWL(0 0 1e-06 0)
VD6 d6_src 0 PWL(0 0 1e-06 {dvdd})
VD7 d7_src 0 PWL(0 0 1e-06 {dvdd})
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XRD1 d1_src d1 0 rppd w=0.5u l=2u b=0 m=1
XRD2 d2_src d2 0 rppd w=0.5u l=2u b=0 m=1
XRD3 d3_src d3 0 rppd w=0.5u l=2u b=0 m=1
XRD4 d4_src d4 0 rppd w=0.5u l=2u b=0 m=1
XRD5 d5_src d5 0 rppd w=0.5u l=2u b=0 m=1
XRD6 d6_src d6 0 rppd w=0.5u l=2u b=0 m=1
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1

* power-down held for 10 us after the supplies are up, then released at 12 us
* The 4 MHz clock starts 1 us ahead of the release; its phase against the release is a parameter.
.param clk_phase=0
VPD pd_src 0 PWL(0 0 1u {dvdd} 12u {dvdd} 12.001u 0)
VCLK clk_src 0 PULSE(0 {dvdd} {11u + clk_phase} 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(xdut.swen) v(xdut.bgood_n) v(xdut.xana.xdac.xpath.vfb) i(vavdd) i(virefh) i(virefl)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
* time steps of 5 ns through the supply ramp and from 0.5 us before the release, where longer
* steps stopped runs, while the quiet power-down between runs with steps of up to 100 ns
VSTEPA step_a 0 PULSE(0 1 0 5n 5n 0 10n 250)
VSTEPB step_b 0 PULSE(0 1 11.5u 5n 5n 0 10n 600)
.tran 2n 17.5u 0 100n

.control
set wr_singlescale
set wr_vecnames
run
let irefh = i(virefh)
let irefl = i(virefl)
wrdata wake.txt v(vout) irefh irefl

* sequence, timed from the release of PD at 12 us
let half = vecmax(v(dvdd)) / 2
meas tran bgood_at when v(xdut.bgood_n)=$&half fall=1 from=12u
meas tran swen_at when v(xdut.swen)=$&half rise=1 from=12u
meas tran ready_at when v(ready)=$&half rise=1 from=12u
meas tran vfb_at_swen find v(xdut.xana.xdac.xpath.vfb) when v(xdut.swen)=$&half rise=1 from=12u
meas tran vout_at_ready find v(vout) when v(ready)=$&half rise=1 from=12u
let bgood_us = (bgood_at - 12e-6) * 1e6
let swen_us = (swen_at - 12e-6) * 1e6
let ready_us = (ready_at - 12e-6) * 1e6
let ready_error_lsb = (vout_at_ready - 0.3 - 200 / 256) * 256
print bgood_us swen_us ready_us vfb_at_swen ready_error_lsb
.endc
.end
