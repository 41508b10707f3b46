pulvid setpoint ramped by stepping D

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

* D steps up one code every 250 ns (each cycle of a 4 MHz clock) from 120 to 136, rests 1 us, and steps
* down one code every 500 ns back to 120, with
* 1 ns edges through 1.2 kohm drivers and 100 fF of route
* code schedule 0:120,3.6e-06:121,3.85e-06:122,4.1e-06:123,4.35e-06:124,4.6e-06:125,4.85e-06:126,5.1e-06:127,5.35e-06:128,5.6e-06:129,5.85e-06:130,6.1e-06:131,6.35e-06:132,6.6e-06:133,6.85e-06:134,7.1e-06:135,7.35e-06:136,8.6e-06:135,9.1e-06:134,9.6e-06:133,1.01e-05:132,1.06e-05:131,1.11e-05:130,1.16e-05:129,1.21e-05:128,1.26e-05:127,1.31e-05:126,1.36e-05:125,1.41e-05:124,1.46e-05:123,1.51e-05:122,1.56e-05:121,1.61e-05:120, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0 3.6e-06 0 3.601e-06 {dvdd} 3.85e-06 {dvdd} 3.851e-06 0 4.1e-06 0 4.101e-06 {dvdd} 4.35e-06 {dvdd} 4.351e-06 0 4.6e-06 0 4.601e-06 {dvdd} 4.85e-06 {dvdd} 4.851e-06 0 5.1e-06 0 5.101e-06 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 5.6e-06 0 5.601e-06 {dvdd} 5.85e-06 {dvdd} 5.851e-06 0 6.1e-06 0 6.101e-06 {dvdd} 6.35e-06 {dvdd} 6.351e-06 0 6.6e-06 0 6.601e-06 {dvdd} 6.85e-06 {dvdd} 6.851e-06 0 7.1e-06 0 7.101e-06 {dvdd} 7.35e-06 {dvdd} 7.351e-06 0 8.6e-06 0 8.601e-06 {dvdd} 9.1e-06 {dvdd} 9.101e-06 0 9.6e-06 0 9.601e-06 {dvdd} 1.01e-05 {dvdd} 1.0101e-05 0 1.06e-05 0 1.0601e-05 {dvdd} 1.11e-05 {dvdd} 1.1101e-05 0 1.16e-05 0 1.1601e-05 {dvdd} 1.21e-05 {dvdd} 1.2101e-05 0 1.26e-05 0 1.2601e-05 {dvdd} 1.31e-05 {dvdd} 1.3101e-05 0 1.36e-05 0 1.3601e-05 {dvdd} 1.41e-05 {dvdd} 1.4101e-05 0 1.46e-05 0 1.4601e-05 {dvdd} 1.51e-05 {dvdd} 1.5101e-05 0 1.56e-05 0 1.5601e-05 {dvdd} 1.61e-05 {dvdd} 1.6101e-05 0)
VD1 d1_src 0 PWL(0 0 3.85e-06 0 3.851e-06 {dvdd} 4.35e-06 {dvdd} 4.351e-06 0 4.85e-06 0 4.851e-06 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 5.85e-06 0 5.851e-06 {dvdd} 6.35e-06 {dvdd} 6.351e-06 0 6.85e-06 0 6.851e-06 {dvdd} 7.35e-06 {dvdd} 7.351e-06 0 8.6e-06 0 8.601e-06 {dvdd} 9.6e-06 {dvdd} 9.601e-06 0 1.06e-05 0 1.0601e-05 {dvdd} 1.16e-05 {dvdd} 1.1601e-05 0 1.26e-05 0 1.2601e-05 {dvdd} 1.36e-05 {dvdd} 1.3601e-05 0 1.46e-05 0 1.4601e-05 {dvdd} 1.56e-05 {dvdd} 1.5601e-05 0)
VD2 d2_src 0 PWL(0 0 4.35e-06 0 4.351e-06 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 6.35e-06 0 6.351e-06 {dvdd} 7.35e-06 {dvdd} 7.351e-06 0 8.6e-06 0 8.601e-06 {dvdd} 1.06e-05 {dvdd} 1.0601e-05 0 1.26e-05 0 1.2601e-05 {dvdd} 1.46e-05 {dvdd} 1.4601e-05 0)
VD3 d3_src 0 PWL(0 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 7.35e-06 0 7.351e-06 {dvdd} 8.6e-06 {dvdd} 8.601e-06 0 1.26e-05 0 1.2601e-05 {dvdd})
VD4 d4_src 0 PWL(0 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 1.26e-05 0 1.2601e-05 {dvdd})
VD5 d5_src 0 PWL(0 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 1.26e-05 0 1.2601e-05 {dvdd})
VD6 d6_src 0 PWL(0 {dvdd} 5.35e-06 {dvdd} 5.351e-06 0 1.26e-05 0 1.2601e-05 {dvdd})
VD7 d7_src 0 PWL(0 0 5.35e-06 0 5.351e-06 {dvdd} 1.26e-05 {dvdd} 1.2601e-05 0)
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

* The datasheet's ramp plot reads VOUT and the switch's NMOS gate. While D changes every 250 ns, each
* change restarts the hold (218 to 329 ns over the corners), so the switch stays open and the load holds
* VOUT until D rests; at 500 ns a step the switch closes between steps and VOUT follows each code.
.save v(vout) v(xdut.tg_h) v(xdut.tgb_h)
.options klu
.tran 2n 17.1u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata ramp.txt v(vout) v(xdut.tg_h) v(xdut.tgb_h)
let half = vecmax(v(xdut.tg_h)) / 2
let lsb = 1 / 256
* the switch closes again only after the fast ramp's last step at 7.35 us
meas tran fast_close_at when v(xdut.tg_h)=$&half rise=1 from=3.61u
let fast_closed_after_us = (fast_close_at - 3.6e-6) * 1e6
meas tran fast_end_v find v(vout) at=8.59u
let fast_end_error_lsb = (fast_end_v - 0.3 - 136 * lsb) / lsb
* the slow ramp follows each code before the next, read 10 ns before the next step
meas tran slow_128_v find v(vout) at=12.59u
meas tran slow_121_v find v(vout) at=16.09u
let slow_128_error_lsb = (slow_128_v - 0.3 - 128 * lsb) / lsb
let slow_121_error_lsb = (slow_121_v - 0.3 - 121 * lsb) / lsb
print fast_closed_after_us fast_end_error_lsb slow_128_error_lsb slow_121_error_lsb
.endc
.end
