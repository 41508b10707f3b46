pulvid mid-code error

.include ../spice/pulvid_analog.spice

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through their source impedance, about 54 ohm
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1

* code 128, power-down and switch through 1.2 kohm drivers
VD0 d0_src 0 0
VD1 d1_src 0 0
VD2 d2_src 0 0
VD3 d3_src 0 0
VD4 d4_src 0 0
VD5 d5_src 0 0
VD6 d6_src 0 0
VD7 d7_src 0 {dvdd}
VPD pd_src 0 0
VSW sw_src 0 {dvdd}
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XRD1 d1_src d1 0 rppd w=0.5u l=2u b=0 m=1
XRD2 d2_src d2 0 rppd w=0.5u l=2u b=0 m=1
XRD3 d3_src d3 0 rppd w=0.5u l=2u b=0 m=1
XRD4 d4_src d4 0 rppd w=0.5u l=2u b=0 m=1
XRD5 d5_src d5 0 rppd w=0.5u l=2u b=0 m=1
XRD6 d6_src d6 0 rppd w=0.5u l=2u b=0 m=1
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1
XRPD pd_src pd 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src swen 0 rppd w=0.5u l=2u b=0 m=1

* macro with its output switch driven through the level shifter
XDUT avdd dvdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 pd swen vout bgood_n pulvid_analog

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping; some mismatch samples need about 300
.options itl1=300 srcsteps=100

.control
* settled output at code 128 against VREFL + 128 LSB of the reference sources
op
let error_mv = 1000 * (v(vout) - 0.8)
let tap_error_mv = 1000 * (v(xdut.tap) - 0.8)
let buffer_offset_mv = 1000 * (v(vout) - v(xdut.tap))
print error_mv tap_error_mv buffer_offset_mv
.endc
.end
