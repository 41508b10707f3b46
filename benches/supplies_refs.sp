pulvid references up with AVDD and DVDD absent

.include ../spice/pulvid.spice

* both supplies held at 0 V
VAVDD avdd 0 0
VDVDD dvdd 0 0

* references ramped up in 5 us, each through about 54 ohm with 5 pF at the pin
VREFH refh_src 0 PWL(0 0 5u 1.3)
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 PWL(0 0 5u 0.3)
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* unpowered logic holds the code, PD and CLK low through 1.2 kohm drivers and 100 fF of route
XRD0 0 d0 0 rppd w=0.5u l=2u b=0 m=1
XCWD0 d0 0 cparasitic c=100f
XRD1 0 d1 0 rppd w=0.5u l=2u b=0 m=1
XCWD1 d1 0 cparasitic c=100f
XRD2 0 d2 0 rppd w=0.5u l=2u b=0 m=1
XCWD2 d2 0 cparasitic c=100f
XRD3 0 d3 0 rppd w=0.5u l=2u b=0 m=1
XCWD3 d3 0 cparasitic c=100f
XRD4 0 d4 0 rppd w=0.5u l=2u b=0 m=1
XCWD4 d4 0 cparasitic c=100f
XRD5 0 d5 0 rppd w=0.5u l=2u b=0 m=1
XCWD5 d5 0 cparasitic c=100f
XRD6 0 d6 0 rppd w=0.5u l=2u b=0 m=1
XCWD6 d6 0 cparasitic c=100f
XRD7 0 d7 0 rppd w=0.5u l=2u b=0 m=1
XCWD7 d7 0 cparasitic c=100f
XRPD 0 pd 0 rppd w=0.5u l=2u b=0 m=1
XCWPD pd 0 cparasitic c=100f
XRCLK 0 clk 0 rppd w=0.5u l=2u b=0 m=1
XCWCLK clk 0 cparasitic c=100f

XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd clk vout ready pulvid

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.save v(vrefh) v(vrefl) v(vout) i(vrefh) i(vrefl) i(vavdd) i(vdvdd)
.options klu

.control
tran 10n 25u 0 100n

* pin currents once the references have stood for 15 us
meas tran irefh_avg avg i(vrefh) from=20u to=25u
meas tran irefl_avg avg i(vrefl) from=20u to=25u
meas tran iavdd_avg avg i(vavdd) from=20u to=25u
meas tran vrefh_v avg v(vrefh) from=20u to=25u
meas tran vrefl_v avg v(vrefl) from=20u to=25u
let irefh_ua = abs(irefh_avg) * 1e6
let irefl_ua = abs(irefl_avg) * 1e6
let iavdd_ua = iavdd_avg * 1e6
print irefh_ua irefl_ua iavdd_ua vrefh_v vrefl_v
.endc
.end
