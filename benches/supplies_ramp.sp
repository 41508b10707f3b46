pulvid slow AVDD ramp with DVDD first

.include ../spice/pulvid.spice

* DVDD up in 1 us; AVDD to 2.3 V from 2 to 4 us, then 10 mV/us through the bias-good trip to 2.9 V
* A 1 ms ramp is 4,000 clock cycles at transistor level. Its AVDD moves only 10 mV in the 3.5 us
* from BGOOD to READY, so the ramp is slowed to 10 mV/us only where BGOOD can rise, which gives the
* count 35 mV of extra headroom at most.
VAVDD avdd 0 PWL(0 0 2u 0 4u 2.3 64u 2.9 66u {vdd})
VDVDD dvdd 0 PWL(0 0 1u {dvdd})

* references through their source impedance, about 54 ohm, and 5 pF at each pin, rising with AVDD
VREFH refh_src 0 PWL(0 0 2u 0 4u 1.3)
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 PWL(0 0 2u 0 4u 0.3)
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 255 from kit buffers on DVDD, as the chip's logic drives them
* code schedule 0:255 --ramp 1e-06, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0 1e-06 {dvdd})
VD1 d1_src 0 PWL(0 0 1e-06 {dvdd})
VD2 d2_src 0 PWL(0 0 1e-06 {dvdd})
VD3 d3_src 0 PWL(0 0 1e-06 {dvdd})
VD4 d4_src 0 PWL(0 0 1e-06 {dvdd})
VD5 d5_src 0 PWL(0 0 1e-06 {dvdd})
VD6 d6_src 0 PWL(0 0 1e-06 {dvdd})
VD7 d7_src 0 PWL(0 0 1e-06 {dvdd})
XBD0 d0 d0_src dvdd 0 sg13g2_buf_2
XBD1 d1 d1_src dvdd 0 sg13g2_buf_2
XBD2 d2 d2_src dvdd 0 sg13g2_buf_2
XBD3 d3 d3_src dvdd 0 sg13g2_buf_2
XBD4 d4 d4_src dvdd 0 sg13g2_buf_2
XBD5 d5 d5_src dvdd 0 sg13g2_buf_2
XBD6 d6 d6_src dvdd 0 sg13g2_buf_2
XBD7 d7 d7_src dvdd 0 sg13g2_buf_2

* power-down low throughout, clock running from 1 us
VPD pd_src 0 0
VCLK clk_src 0 PULSE(0 {dvdd} 1u 1n 1n 124n 250n)
XBPD pd pd_src dvdd 0 sg13g2_buf_2
XBCLK clk clk_src dvdd 0 sg13g2_buf_2

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd) v(avdd) v(xdut.swen) v(xdut.bgood_n)
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2n 68u 0 20n
wrdata ready.txt v(vout) v(ready) v(dvdd)

* AVDD when the bias reports good and when READY rises
let half = vecmax(v(dvdd)) / 2
meas tran bgood_at when v(xdut.bgood_n)=$&half fall=1 from=2u
meas tran ready_at when v(ready)=$&half rise=1
meas tran bgood_avdd_v find v(avdd) at=$&bgood_at
meas tran ready_avdd_v find v(avdd) at=$&ready_at
print bgood_avdd_v ready_avdd_v
.endc
.end
