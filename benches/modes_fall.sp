pulvid AVDD fall while active

.include ../spice/pulvid.spice

* supplies up from the start: the run starts from the operating point in power-down,
* which is the state after a power-down of any length
* AVDD falls towards 1.2 V at avdd_fall V/us from 5 us, once READY is high, and the run
* stops when READY falls, since the rest of the fall no longer bears on it.
.param avdd_fall=1.8
VAVDD avdd 0 PWL(0 {vdd} 5u {vdd} {5u + (vdd - 1.2) / avdd_fall * 1u} 1.2)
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

* power-down released at 1 us, READY high from about 4.5 us, the 4 MHz clock running from 0.5 us
VPD pd_src 0 PWL(0 {dvdd} 1u {dvdd} 1.001u 0)
VCLK clk_src 0 PULSE(0 {dvdd} 0.5u 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(avdd) v(xdut.bgood_n)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
* time steps of 5 ns from 0.5 us before the release, as in the wake-up bench
VSTEP step 0 PULSE(0 1 0.5u 5n 5n 0 10n {500 + (vdd - 1.2) / avdd_fall * 100})
.tran 2n {5.5u + (vdd - 1.2) / avdd_fall * 1u} 0 100n

.control
set wr_singlescale
set wr_vecnames
stop when v(ready) > 0.5
run
delete all
stop when v(ready) < 0.5
resume
wrdata ready.txt v(vout) v(ready) v(dvdd) v(avdd)

* wake-up, timed from the release of PD at 1 us
let half = vecmax(v(dvdd)) / 2
meas tran ready_at when v(ready)=$&half rise=1 from=1u
let ready_us = (ready_at - 1e-6) * 1e6

* READY falls once the bias is no longer good, timed from the start of the fall at 5 us
meas tran bgood_fall_at when v(xdut.bgood_n)=$&half rise=1 from=5u
meas tran bgood_fall_avdd_v find v(avdd) when v(xdut.bgood_n)=$&half rise=1 from=5u
meas tran ready_fall_at when v(ready)=$&half fall=1 from=5u
meas tran ready_fall_avdd_v find v(avdd) when v(ready)=$&half fall=1 from=5u
let bgood_fall_us = (bgood_fall_at - 5e-6) * 1e6
let ready_fall_us = (ready_fall_at - 5e-6) * 1e6
print ready_us bgood_fall_us bgood_fall_avdd_v ready_fall_us ready_fall_avdd_v
.endc
.end
