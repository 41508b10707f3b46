pulvid AVDD ramp with DVDD absent

.include ../spice/pulvid.spice

* AVDD from 0 to {vdd} in 10 us, DVDD held at 0 V
VAVDD avdd 0 PWL(0 0 10u {vdd})
VDVDD dvdd 0 0

* references through their source impedance, about 54 ohm, and 5 pF at each pin
* They rise in the first 0.5 us, before AVDD reaches any threshold, so that the run starts from all
* nodes at 0 V: with the references up and AVDD at 0 V the string has no DC path and the operating
* point at -40 C failed.
VREFH refh_src 0 PWL(0 0 0.5u 1.3)
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 PWL(0 0 0.5u 0.3)
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* unpowered logic drives every input low through 1.2 kohm
XRD0 0 d0 0 rppd w=0.5u l=2u b=0 m=1
XRD1 0 d1 0 rppd w=0.5u l=2u b=0 m=1
XRD2 0 d2 0 rppd w=0.5u l=2u b=0 m=1
XRD3 0 d3 0 rppd w=0.5u l=2u b=0 m=1
XRD4 0 d4 0 rppd w=0.5u l=2u b=0 m=1
XRD5 0 d5 0 rppd w=0.5u l=2u b=0 m=1
XRD6 0 d6 0 rppd w=0.5u l=2u b=0 m=1
XRD7 0 d7 0 rppd w=0.5u l=2u b=0 m=1
XRPD 0 pd 0 rppd w=0.5u l=2u b=0 m=1
XRCLK 0 clk 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(avdd) v(xdut.xana.en_h) v(xdut.xana.swen_h) i(vavdd) i(vrefh) i(vrefl)
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu

.control
tran 10n 16u 0 50n

* power-down held, switch open, output at VSS
meas tran en_max_v max v(xdut.xana.en_h)
meas tran swen_max_v max v(xdut.xana.swen_h)
let vout_abs = abs(v(vout))
let isum = -i(vavdd) + abs(i(vrefh)) + abs(i(vrefl))
meas tran vout_abs_max max vout_abs
meas tran isum_avg avg isum from=12u to=16u
let vout_max_mv = vout_abs_max * 1000
let iavdd_na = isum_avg * 1e9
print vout_max_mv iavdd_na
.endc
.end
