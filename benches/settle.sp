pulvid full-scale settling

.include ../spice/pulvid_analog.spice

* supplies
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

* code steps with 1 ns edges, through 1.2 kohm drivers and 100 fF of route
* code schedule 0:0,5e-6:255,9e-6:0, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD1 d1_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD2 d2_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD3 d3_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD4 d4_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD5 d5_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD6 d6_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
VD7 d7_src 0 PWL(0 0 5e-06 0 5.001e-06 {dvdd} 9e-06 {dvdd} 9.001e-06 0)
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

* power-down released at 0.2 us, so that the run starts from the operating point in power-down,
* which solves more surely than the active one; the switch closes through its level shifter
* at 3 us, once the buffer is awake, as the sequencer would close it
VPD pd_src 0 PWL(0 {dvdd} 0.2u {dvdd} 0.201u 0)
VSW sw_src 0 PWL(0 0 3u 0 3.001u {dvdd})
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRSW sw_src swen 0 rppd w=0.5u l=2u b=0 m=1
XCWSW swen 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd swen vout bgood_n pulvid_analog

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(xdut.xdac.xpath.vfb) v(xdut.xdac.xpath.tap) i(vavdd) i(virefh) i(virefl)
.save @n.xdut.xdac.xpath.xbuf.xm1.nsg13_hv_pmos[ids] @n.xdut.xdac.xpath.xbuf.xm2.nsg13_hv_pmos[ids] @n.xdut.xdac.xpath.xbuf.xm14.nsg13_hv_nmos[ids]
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
.tran 2n 13u 0 20n

.control
set wr_singlescale
set wr_vecnames
run
let irefh = i(virefh)
let irefl = i(virefl)
wrdata settle.txt v(vout) irefh irefl

* supply, bias, tail and output-stage currents before the step
let iavdd = -i(vavdd)
let ibias = abs(@n.xdut.xdac.xpath.xbuf.xm1.nsg13_hv_pmos[ids])
let itail = abs(@n.xdut.xdac.xpath.xbuf.xm2.nsg13_hv_pmos[ids])
let istage2 = abs(@n.xdut.xdac.xpath.xbuf.xm14.nsg13_hv_nmos[ids])
meas tran iavdd_avg avg iavdd from=4u to=5u
meas tran ibias_avg avg ibias from=4u to=5u
meas tran itail_avg avg itail from=4u to=5u
meas tran istage2_avg avg istage2 from=4u to=5u
let iavdd_ua = iavdd_avg * 1e6
let ibias_ua = ibias_avg * 1e6
let itail_ua = itail_avg * 1e6
let istage2_ua = istage2_avg * 1e6
print iavdd_ua ibias_ua itail_ua istage2_ua
.endc
.end
