pulvid slow AVDD ramp

.include ../spice/pulvid_dac.spice

* AVDD down from 3.0 to 1.8 V and back up at 50 mV/us, through the bias-good trip
* A 1 ms ramp is 4,000 clock cycles at transistor level, but it moves AVDD by only 10 mV in the
* 3.5 us from BGOOD to READY, so every block follows it quasi-statically. This ramp stands for it
* without the clock: READY can be high only above the AVDD where BGOOD rises on the way up, plus
* those 10 mV. The run starts at 3.0 V, where the operating point converges, and goes down first
* so that the way up crosses BGOOD's rising threshold.
VAVDD avdd 0 PWL(0 3.0 2u 3.0 26u 1.8 30u 1.8 54u 3.0)

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 255, power-down released and the switch closed, all at AVDD level through 1.2 kohm
* DVDD and the clock are present, so the shifters follow AVDD.
VLOW low_src 0 0
XRD7 avdd d7 0 rppd w=0.5u l=2u b=0 m=1
XRD6 avdd d6 0 rppd w=0.5u l=2u b=0 m=1
XRD5 avdd d5 0 rppd w=0.5u l=2u b=0 m=1
XRD4 avdd d4 0 rppd w=0.5u l=2u b=0 m=1
XRD3 avdd d3 0 rppd w=0.5u l=2u b=0 m=1
XRD2 avdd d2 0 rppd w=0.5u l=2u b=0 m=1
XRD1 avdd d1 0 rppd w=0.5u l=2u b=0 m=1
XRD0 avdd d0 0 rppd w=0.5u l=2u b=0 m=1
XRDB7 low_src db7 0 rppd w=0.5u l=2u b=0 m=1
XRDB6 low_src db6 0 rppd w=0.5u l=2u b=0 m=1
XRDB5 low_src db5 0 rppd w=0.5u l=2u b=0 m=1
XRDB4 low_src db4 0 rppd w=0.5u l=2u b=0 m=1
XRDB3 low_src db3 0 rppd w=0.5u l=2u b=0 m=1
XRDB2 low_src db2 0 rppd w=0.5u l=2u b=0 m=1
XRDB1 low_src db1 0 rppd w=0.5u l=2u b=0 m=1
XRDB0 low_src db0 0 rppd w=0.5u l=2u b=0 m=1
XREN avdd en 0 rppd w=0.5u l=2u b=0 m=1
XRENB low_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW avdd sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB low_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 en enb sw swb swb vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.options klu itl1=500 srcsteps=100

.control
set wr_singlescale
set wr_vecnames
tran 20n 54u 0 100n
let vavdd = v(avdd)
let vbgood = v(bgood)
let vout = v(vout)
wrdata ramp.txt vavdd vbgood vout
.endc
.end
