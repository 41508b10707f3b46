pulvid supply rejection from AVDD

.include ../spice/pulvid_dac.spice

* supply with its ripple
VAVDD avdd 0 DC {vdd} AC 1

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 128 through 1.2 kohm, its high lines on AVDD as the level shifters drive them
XRD7 avdd d7 0 rppd w=0.5u l=2u b=0 m=1
XRDB7 0 db7 0 rppd w=0.5u l=2u b=0 m=1
XRD6 0 d6 0 rppd w=0.5u l=2u b=0 m=1
XRD5 0 d5 0 rppd w=0.5u l=2u b=0 m=1
XRD4 0 d4 0 rppd w=0.5u l=2u b=0 m=1
XRD3 0 d3 0 rppd w=0.5u l=2u b=0 m=1
XRD2 0 d2 0 rppd w=0.5u l=2u b=0 m=1
XRD1 0 d1 0 rppd w=0.5u l=2u b=0 m=1
XRD0 0 d0 0 rppd w=0.5u l=2u b=0 m=1
XRDB6 avdd db6 0 rppd w=0.5u l=2u b=0 m=1
XRDB5 avdd db5 0 rppd w=0.5u l=2u b=0 m=1
XRDB4 avdd db4 0 rppd w=0.5u l=2u b=0 m=1
XRDB3 avdd db3 0 rppd w=0.5u l=2u b=0 m=1
XRDB2 avdd db2 0 rppd w=0.5u l=2u b=0 m=1
XRDB1 avdd db1 0 rppd w=0.5u l=2u b=0 m=1
XRDB0 avdd db0 0 rppd w=0.5u l=2u b=0 m=1

* powered up, output switch closed
XREN avdd en 0 rppd w=0.5u l=2u b=0 m=1
XRENB 0 enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW avdd sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB 0 swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 en enb sw swb swb vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping at the operating point
.options klu itl1=500 srcsteps=100

.control
* ripple at VOUT over AVDD, as rejection in dB
ac dec 10 1k 10meg
let gain = abs(v(vout))
meas ac gain_10k find gain at=10k
meas ac gain_100k find gain at=100k
meas ac gain_1m find gain at=1meg
let psrr_10k_db = -20 * log10(gain_10k)
let psrr_100k_db = -20 * log10(gain_100k)
let psrr_1m_db = -20 * log10(gain_1m)
print psrr_10k_db psrr_100k_db psrr_1m_db
.endc
.end
