pulvid code steps across mid-scale

.include ../spice/pulvid_analog.spice

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm, and 5 pF at each pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* one code up across mid-scale, where all eight bits change, and back down, 0.8 us apart, with
* 1 ns edges through 1.2 kohm drivers and 100 fF of route
* code schedule 0:127,3.6e-06:128,4.4e-06:127, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD1 d1_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD2 d2_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD3 d3_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD4 d4_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD5 d5_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD6 d6_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd})
VD7 d7_src 0 PWL(0 0 3.6e-06 0 3.601e-06 {dvdd} 4.4e-06 {dvdd} 4.401e-06 0)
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

* power-down released at 0.2 us; the switch closes through its level shifter at 3 us, once the
* buffer is awake, as the sequencer would close it
VPD pd_src 0 PWL(0 {dvdd} 0.2u {dvdd} 0.201u 0)
VSW sw_src 0 PWL(0 0 3u 0 3.001u {dvdd})
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRSW sw_src swen 0 rppd w=0.5u l=2u b=0 m=1
XCWSW swen 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd swen vout bgood_n pulvid_analog

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* benches/glitch.py takes, for each step, VOUT's largest excursion against the step from its level at
* the step and the area of that excursion (the glitch impulse), and from the switch gates the hold, the
* charge injected as the switch opens and the droop up to its closing
.save v(vout) v(xdut.tg_h) v(xdut.tgb_h)
.options klu
.tran 2n 5.2u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata glitch.txt v(vout) v(xdut.tg_h) v(xdut.tgb_h)
.endc
.end
