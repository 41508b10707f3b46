pulvid mid-code error

.include ../spice/pulvid_dac.spice

* supply
VAVDD avdd 0 {vdd}

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 128 at AVDD level, as the level shifters deliver it, through 1.2 kohm
VD7 d7_src 0 {vdd}
VDB7 db7_src 0 0
VLOW low_src 0 0
VHIGH high_src 0 {vdd}
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1
XRDB7 db7_src db7 0 rppd w=0.5u l=2u b=0 m=1
XRD6 low_src d6 0 rppd w=0.5u l=2u b=0 m=1
XRD5 low_src d5 0 rppd w=0.5u l=2u b=0 m=1
XRD4 low_src d4 0 rppd w=0.5u l=2u b=0 m=1
XRD3 low_src d3 0 rppd w=0.5u l=2u b=0 m=1
XRD2 low_src d2 0 rppd w=0.5u l=2u b=0 m=1
XRD1 low_src d1 0 rppd w=0.5u l=2u b=0 m=1
XRD0 low_src d0 0 rppd w=0.5u l=2u b=0 m=1
XRDB6 high_src db6 0 rppd w=0.5u l=2u b=0 m=1
XRDB5 high_src db5 0 rppd w=0.5u l=2u b=0 m=1
XRDB4 high_src db4 0 rppd w=0.5u l=2u b=0 m=1
XRDB3 high_src db3 0 rppd w=0.5u l=2u b=0 m=1
XRDB2 high_src db2 0 rppd w=0.5u l=2u b=0 m=1
XRDB1 high_src db1 0 rppd w=0.5u l=2u b=0 m=1
XRDB0 high_src db0 0 rppd w=0.5u l=2u b=0 m=1

* powered up, output switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSW sw_src 0 {vdd}
VSWB swb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1
XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB swb_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 en enb sw swb swb vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping, and a tolerance that holds the error to a few uV
.options klu itl1=500 srcsteps=100 reltol=1e-6

.control
* settled output at code 128 against VREFL + 128 LSB of the reference sources
op
let error_mv = 1000 * (v(vout) - 0.8)
let tap_error_mv = 1000 * (v(xdut.xpath.tap) - 0.8)
let buffer_offset_mv = 1000 * (v(vout) - v(xdut.xpath.tap))
print error_mv tap_error_mv buffer_offset_mv
.endc
.end
