pulvid supply current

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

* code 128 through 1.2 kohm drivers and 100 fF of route
* code schedule 0:128, typed out by benches/code_pwl.py
VD0 d0_src 0 PWL(0 0)
VD1 d1_src 0 PWL(0 0)
VD2 d2_src 0 PWL(0 0)
VD3 d3_src 0 PWL(0 0)
VD4 d4_src 0 PWL(0 0)
VD5 d5_src 0 PWL(0 0)
VD6 d6_src 0 PWL(0 0)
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

* power-down until 2 us with the clock stopped, then active
* The clock runs for 4 us from the release, enough for the wake-up, and stops low.
VPD pd_src 0 PWL(0 {dvdd} 2u {dvdd} 2.001u 0)
VCLK clk_src 0 PULSE(0 {dvdd} 2u 1n 1n 124n 250n 16)
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK clk_src clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vout) v(ready) i(vavdd) i(vdvdd) i(vrefh) i(vrefl) @n.xdut.xana.xdac.xpath.xbias.xmn5.nsg13_hv_nmos[ids]
* KLU runs the clocked macro about 1.5 times faster; the operating-point benches keep the default solver, which converges there more often
.options klu
* steps of at most 5 ns, where longer ones stopped runs at the wake-up
* A pulse source forcing a breakpoint every 5 ns took 1.8 times as long in the wake bench.
.tran 5n 12u 0 5n

.control
run
* AVDD plus the magnitudes of both reference currents, and the start-up branch
let isum = -i(vavdd) + abs(i(vrefh)) + abs(i(vrefl))
let idvdd = -i(vdvdd)
meas tran ipd avg isum from=0.5u to=2u
meas tran idvdd_pd avg idvdd from=0.5u to=2u
meas tran iactive avg isum from=9u to=12u
meas tran vout_active avg v(vout) from=9u to=12u
meas tran ready_active avg v(ready) from=9u to=12u
let istartup = abs(@n.xdut.xana.xdac.xpath.xbias.xmn5.nsg13_hv_nmos[ids])
meas tran istartup_pd avg istartup from=0.5u to=2u
meas tran istartup_active avg istartup from=9u to=12u
let istartup_pd_na = istartup_pd * 1e9
let istartup_na = istartup_active * 1e9
let ipd_na = ipd * 1e9
let idvdd_pd_na = idvdd_pd * 1e9
let iactive_ua = iactive * 1e6
print ipd_na idvdd_pd_na iactive_ua vout_active ready_active istartup_pd_na istartup_na
.endc
.end
