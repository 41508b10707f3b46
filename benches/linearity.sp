pulvid static linearity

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

* code bits at AVDD level, as the level shifters deliver them, through 1.2 kohm
* The sweep sits half a code off each integer, so every bit is a clean 0 or 1 at each point.
VCODE code 0 0.5
BD0 d0_src 0 V = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
BD1 d1_src 0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BD2 d2_src 0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BD3 d3_src 0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BD4 d4_src 0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
BD5 d5_src 0 V = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
BD6 d6_src 0 V = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
BD7 d7_src 0 V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
BDB0 db0_src 0 V = {vdd} - v(d0_src)
BDB1 db1_src 0 V = {vdd} - v(d1_src)
BDB2 db2_src 0 V = {vdd} - v(d2_src)
BDB3 db3_src 0 V = {vdd} - v(d3_src)
BDB4 db4_src 0 V = {vdd} - v(d4_src)
BDB5 db5_src 0 V = {vdd} - v(d5_src)
BDB6 db6_src 0 V = {vdd} - v(d6_src)
BDB7 db7_src 0 V = {vdd} - v(d7_src)
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XRD1 d1_src d1 0 rppd w=0.5u l=2u b=0 m=1
XRD2 d2_src d2 0 rppd w=0.5u l=2u b=0 m=1
XRD3 d3_src d3 0 rppd w=0.5u l=2u b=0 m=1
XRD4 d4_src d4 0 rppd w=0.5u l=2u b=0 m=1
XRD5 d5_src d5 0 rppd w=0.5u l=2u b=0 m=1
XRD6 d6_src d6 0 rppd w=0.5u l=2u b=0 m=1
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1
XRDB0 db0_src db0 0 rppd w=0.5u l=2u b=0 m=1
XRDB1 db1_src db1 0 rppd w=0.5u l=2u b=0 m=1
XRDB2 db2_src db2 0 rppd w=0.5u l=2u b=0 m=1
XRDB3 db3_src db3 0 rppd w=0.5u l=2u b=0 m=1
XRDB4 db4_src db4 0 rppd w=0.5u l=2u b=0 m=1
XRDB5 db5_src db5 0 rppd w=0.5u l=2u b=0 m=1
XRDB6 db6_src db6 0 rppd w=0.5u l=2u b=0 m=1
XRDB7 db7_src db7 0 rppd w=0.5u l=2u b=0 m=1

* powered up, output switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSW sw_src 0 {vdd}
VSWB swb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1
XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB swb_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 en enb sw swb vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

.options klu

.control
* every code selected through the decoder, the row and column switches and the buffer
set wr_singlescale
set wr_vecnames
dc VCODE 0.5 255.5 1
let code = floor(v(code))
let vtap = v(xdut.tap)
let vout = v(vout)
wrdata linearity.txt code vtap vout
.endc
.end
