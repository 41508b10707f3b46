pulvid code steps across the row boundaries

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

* Three parts of five row boundaries each, one run each, chosen by the parameter part that the rows set:
* one code up and back down across each boundary, then on to below the next, 0.8 us apart, with
* 1 ns edges through 1.2 kohm drivers and 100 fF of route
.if (part == 1)
* part 1: code schedule 0:15,3.6e-06:16,4.4e-06:15,5.2e-06:31,6e-06:32,6.8e-06:31,7.6e-06:47,8.4e-06:48,9.2e-06:47,1e-05:63,1.08e-05:64,1.16e-05:63,1.24e-05:79,1.32e-05:80,1.4e-05:79, from part_schedule in benches/glitch.py, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD1 d1_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD2 d2_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD3 d3_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD4 d4_src 0 PWL(0 0 3.6e-06 0 3.601e-06 {dvdd} 4.4e-06 {dvdd} 4.401e-06 0 5.2e-06 0 5.201e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 7.6e-06 {dvdd} 7.601e-06 0 8.4e-06 0 8.401e-06 {dvdd} 9.2e-06 {dvdd} 9.201e-06 0 1e-05 0 1.0001e-05 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.24e-05 {dvdd} 1.2401e-05 0 1.32e-05 0 1.3201e-05 {dvdd} 1.4e-05 {dvdd} 1.4001e-05 0)
VD5 d5_src 0 PWL(0 0 6e-06 0 6.001e-06 {dvdd} 6.8e-06 {dvdd} 6.801e-06 0 7.6e-06 0 7.601e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.24e-05 {dvdd} 1.2401e-05 0)
VD6 d6_src 0 PWL(0 0 1.08e-05 0 1.0801e-05 {dvdd} 1.16e-05 {dvdd} 1.1601e-05 0 1.24e-05 0 1.2401e-05 {dvdd})
VD7 d7_src 0 PWL(0 0)
.elseif (part == 2)
* part 2: code schedule 0:95,3.6e-06:96,4.4e-06:95,5.2e-06:111,6e-06:112,6.8e-06:111,7.6e-06:127,8.4e-06:128,9.2e-06:127,1e-05:143,1.08e-05:144,1.16e-05:143,1.24e-05:159,1.32e-05:160,1.4e-05:159, from part_schedule in benches/glitch.py, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD1 d1_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD2 d2_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD3 d3_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD4 d4_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 5.2e-06 {dvdd} 5.201e-06 0 6e-06 0 6.001e-06 {dvdd} 6.8e-06 {dvdd} 6.801e-06 0 7.6e-06 0 7.601e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1e-05 {dvdd} 1.0001e-05 0 1.08e-05 0 1.0801e-05 {dvdd} 1.16e-05 {dvdd} 1.1601e-05 0 1.24e-05 0 1.2401e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD5 d5_src 0 PWL(0 0 3.6e-06 0 3.601e-06 {dvdd} 4.4e-06 {dvdd} 4.401e-06 0 5.2e-06 0 5.201e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1e-05 {dvdd} 1.0001e-05 0 1.32e-05 0 1.3201e-05 {dvdd} 1.4e-05 {dvdd} 1.4001e-05 0)
VD6 d6_src 0 PWL(0 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1e-05 {dvdd} 1.0001e-05 0)
VD7 d7_src 0 PWL(0 0 8.4e-06 0 8.401e-06 {dvdd} 9.2e-06 {dvdd} 9.201e-06 0 1e-05 0 1.0001e-05 {dvdd})
.else
* part 3: code schedule 0:175,3.6e-06:176,4.4e-06:175,5.2e-06:191,6e-06:192,6.8e-06:191,7.6e-06:207,8.4e-06:208,9.2e-06:207,1e-05:223,1.08e-05:224,1.16e-05:223,1.24e-05:239,1.32e-05:240,1.4e-05:239, from part_schedule in benches/glitch.py, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD1 d1_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD2 d2_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD3 d3_src 0 PWL(0 {dvdd} 3.6e-06 {dvdd} 3.601e-06 0 4.4e-06 0 4.401e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 8.4e-06 {dvdd} 8.401e-06 0 9.2e-06 0 9.201e-06 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.32e-05 {dvdd} 1.3201e-05 0 1.4e-05 0 1.4001e-05 {dvdd})
VD4 d4_src 0 PWL(0 0 3.6e-06 0 3.601e-06 {dvdd} 4.4e-06 {dvdd} 4.401e-06 0 5.2e-06 0 5.201e-06 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 7.6e-06 {dvdd} 7.601e-06 0 8.4e-06 0 8.401e-06 {dvdd} 9.2e-06 {dvdd} 9.201e-06 0 1e-05 0 1.0001e-05 {dvdd} 1.08e-05 {dvdd} 1.0801e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.24e-05 {dvdd} 1.2401e-05 0 1.32e-05 0 1.3201e-05 {dvdd} 1.4e-05 {dvdd} 1.4001e-05 0)
VD5 d5_src 0 PWL(0 {dvdd} 6e-06 {dvdd} 6.001e-06 0 6.8e-06 0 6.801e-06 {dvdd} 7.6e-06 {dvdd} 7.601e-06 0 1.08e-05 0 1.0801e-05 {dvdd} 1.16e-05 {dvdd} 1.1601e-05 0 1.24e-05 0 1.2401e-05 {dvdd})
VD6 d6_src 0 PWL(0 0 6e-06 0 6.001e-06 {dvdd} 6.8e-06 {dvdd} 6.801e-06 0 7.6e-06 0 7.601e-06 {dvdd})
VD7 d7_src 0 PWL(0 {dvdd})
.endif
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
.tran 2n 14.8u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata glitch.txt v(vout) v(xdut.tg_h) v(xdut.tgb_h)
.endc
.end
