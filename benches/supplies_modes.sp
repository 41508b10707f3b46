pulvid DVDD first, power-down pulse and AVDD dip

.include ../spice/pulvid.spice

* DVDD up from the start, AVDD from 1 to 3 us with power-down already released
* AVDD then dips to 1.2 V from 10 to 17 us, falling in 1 us and held for 5 us.
* The run starts from the operating point with DVDD alone, because a DVDD ramp from 0 V
* stopped runs at -40 C, where the logic's nodes have no conducting device for hundreds of ns.
VAVDD avdd 0 PWL(0 0 1u 0 3u {vdd} 10u {vdd} 11u 1.2 16u 1.2 17u {vdd})
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm, and 5 pF at each pin
VREFH refh_src 0 PWL(0 0 1u 0 3u 1.3)
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 PWL(0 0 1u 0 3u 0.3)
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

* power-down low from the start, pulsed high for 300 ns from 4.8 us, in the count
VPD pd_src 0 PWL(0 0 4.8u 0 4.801u {dvdd} 5.1u {dvdd} 5.101u 0)
VCLK clk_src 0 PULSE(0 {dvdd} 1u 1n 1n 124n 250n)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(avdd) v(xdut.swen) v(xdut.bgood_n)
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2n 23u 0 5n
wrdata ready.txt v(vout) v(ready) v(dvdd)

* switch closes a full count after the pulse ends at 5.1 us
let half = vecmax(v(dvdd)) / 2
meas tran bgood_at when v(xdut.bgood_n)=$&half fall=1 from=1u
meas tran bgood_avdd_v find v(avdd) when v(xdut.bgood_n)=$&half fall=1 from=1u
meas tran swen_at when v(xdut.swen)=$&half rise=1 from=5.1u
let pulse_swen_us = (swen_at - 5.1e-6) * 1e6
let bgood_us = (bgood_at - 1e-6) * 1e6

* READY falls on the AVDD fall, late, so VOUT leaves its code while READY is still high
meas tran ready_fall_at when v(ready)=$&half fall=1 from=10u
meas tran ready_fall_avdd_v find v(avdd) when v(ready)=$&half fall=1 from=10u
let ready_fall_ns = (ready_fall_at - 10e-6) * 1e9

* switch open, READY low and VOUT at VSS while AVDD sits at 1.2 V
meas tran dip_ready_max_v max v(ready) from=11.5u to=16u
meas tran dip_swen_max_v max v(xdut.swen) from=11.5u to=16u
meas tran dip_vout_max max v(vout) from=11.5u to=16u
meas tran dip_vout_min min v(vout) from=11.5u to=16u
let dip_vout_max_mv = 1000 * max(abs(dip_vout_max), abs(dip_vout_min))

* re-wake after the dip
meas tran rewake_ready_at when v(ready)=$&half rise=1 from=17u
let rewake_ready_us = (rewake_ready_at - 17e-6) * 1e6
meas tran final_vout find v(vout) at=23u
let final_error_lsb = (final_vout - 0.3 - 200 / 256) * 256
print bgood_us bgood_avdd_v pulse_swen_us ready_fall_ns ready_fall_avdd_v dip_vout_max_mv rewake_ready_us final_error_lsb
.endc
.end
