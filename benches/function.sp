pulvid function at 16 codes

.include ../spice/pulvid.spice

* supplies up from the start: the run starts from the operating point in power-down
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm, and 5 pF at each pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* codes through 1.2 kohm drivers and 100 fF of route
* Each code is held 0.65 us after a one-code step and 1.2 us after a longer one: the hold after a
* code change adds up to 0.33 us (slow_hot) to the settling, and a full-scale step settles in 0.92 us there.
* code schedule 0:0,6.5e-06:1,7.15e-06:15,8.35e-06:16,9e-06:17,9.65e-06:63,1.085e-05:64,1.15e-05:127,1.27e-05:128,1.335e-05:129,1.4e-05:191,1.52e-05:200,1.64e-05:239,1.76e-05:240,1.825e-05:254,1.945e-05:255, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0 6.5e-06 0 6.501e-06 {dvdd} 8.35e-06 {dvdd} 8.351e-06 0 9e-06 0 9.001e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.335e-05 0 1.3351e-05 {dvdd} 1.52e-05 {dvdd} 1.5201e-05 0 1.64e-05 0 1.6401e-05 {dvdd} 1.76e-05 {dvdd} 1.7601e-05 0 1.945e-05 0 1.9451e-05 {dvdd})
VD1 d1_src 0 PWL(0 0 7.15e-06 0 7.151e-06 {dvdd} 8.35e-06 {dvdd} 8.351e-06 0 9.65e-06 0 9.651e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.4e-05 0 1.4001e-05 {dvdd} 1.52e-05 {dvdd} 1.5201e-05 0 1.64e-05 0 1.6401e-05 {dvdd} 1.76e-05 {dvdd} 1.7601e-05 0 1.825e-05 0 1.8251e-05 {dvdd})
VD2 d2_src 0 PWL(0 0 7.15e-06 0 7.151e-06 {dvdd} 8.35e-06 {dvdd} 8.351e-06 0 9.65e-06 0 9.651e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.4e-05 0 1.4001e-05 {dvdd} 1.52e-05 {dvdd} 1.5201e-05 0 1.64e-05 0 1.6401e-05 {dvdd} 1.76e-05 {dvdd} 1.7601e-05 0 1.825e-05 0 1.8251e-05 {dvdd})
VD3 d3_src 0 PWL(0 0 7.15e-06 0 7.151e-06 {dvdd} 8.35e-06 {dvdd} 8.351e-06 0 9.65e-06 0 9.651e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.4e-05 0 1.4001e-05 {dvdd} 1.76e-05 {dvdd} 1.7601e-05 0 1.825e-05 0 1.8251e-05 {dvdd})
VD4 d4_src 0 PWL(0 0 8.35e-06 0 8.351e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.4e-05 0 1.4001e-05 {dvdd} 1.52e-05 {dvdd} 1.5201e-05 0 1.76e-05 0 1.7601e-05 {dvdd})
VD5 d5_src 0 PWL(0 0 9.65e-06 0 9.651e-06 {dvdd} 1.085e-05 {dvdd} 1.0851e-05 0 1.15e-05 0 1.1501e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.4e-05 0 1.4001e-05 {dvdd} 1.52e-05 {dvdd} 1.5201e-05 0 1.64e-05 0 1.6401e-05 {dvdd})
VD6 d6_src 0 PWL(0 0 1.085e-05 0 1.0851e-05 {dvdd} 1.27e-05 {dvdd} 1.2701e-05 0 1.52e-05 0 1.5201e-05 {dvdd})
VD7 d7_src 0 PWL(0 0 1.27e-05 0 1.2701e-05 {dvdd})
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

* power-down released at 1 us, 4 MHz clock through the wake-up
* The clock stops low at 6.5 us, after READY, to keep the run short. The sequencer
* holds its state without it, and a running clock does not reach VOUT in this netlist.
VPD pd_src 0 PWL(0 {dvdd} 1u {dvdd} 1.001u 0)
VCLK clk_src 0 PULSE(0 {dvdd} 0.5u 1n 1n 124n 250n 24)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) v(dvdd)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu

.control
set wr_singlescale
set wr_vecnames
tran 2n 2.01e-05 0 5n
wrdata function.txt v(vout)

* ready after wake-up, and still ready at the end
let half = vecmax(v(dvdd)) / 2
meas tran ready_at when v(ready)=$&half rise=1
meas tran ready_end_v find v(ready) at=2.008e-05
let ready_us = ready_at * 1e6
print ready_us ready_end_v
.endc
.end
