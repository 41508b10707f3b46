decoder break-before-make on the tap matrix

.include ../spice/pulvid_decode.spice
.include ../spice/pulvid_core.spice

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* power-down released at 200 ns
VEN en 0 PWL(0 0 200n 0 201n {vdd})
VENB enb 0 PWL(0 {vdd} 200n {vdd} 201n 0)

* code pins at DVDD level, typed out by benches/decode_check.py pins
VD0 d0_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 900n {dvdd} 901n 0 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0 1400n 0
+ 1401n {dvdd} 1528n {dvdd} 1529n 0 1800n 0 1801n {dvdd} 1928n {dvdd} 1929n 0 2000n 0
+ 2001n {dvdd} 2200n {dvdd} 2201n 0 2328n 0 2329n {dvdd})
VD1 d1_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 900n {dvdd} 901n 0 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0 1404n 0
+ 1405n {dvdd} 1524n {dvdd} 1525n 0 1804n 0 1805n {dvdd} 1924n {dvdd} 1925n 0 2004n 0
+ 2005n {dvdd} 2204n {dvdd} 2205n 0 2324n 0 2325n {dvdd})
VD2 d2_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 900n {dvdd} 901n 0 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0 1408n 0
+ 1409n {dvdd} 1520n {dvdd} 1521n 0 1808n 0 1809n {dvdd} 1920n {dvdd} 1921n 0 2008n 0
+ 2009n {dvdd} 2208n {dvdd} 2209n 0 2320n 0 2321n {dvdd})
VD3 d3_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 900n {dvdd} 901n 0 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0 1412n 0
+ 1413n {dvdd} 1516n {dvdd} 1517n 0 1812n 0 1813n {dvdd} 1916n {dvdd} 1917n 0 2012n 0
+ 2013n {dvdd} 2212n {dvdd} 2213n 0 2316n 0 2317n {dvdd})
VD4 d4_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 800n {dvdd} 801n 0 900n 0 901n {dvdd} 1000n {dvdd} 1001n 0 1200n 0
+ 1201n {dvdd} 1300n {dvdd} 1301n 0 1416n 0 1417n {dvdd} 1512n {dvdd} 1513n 0 1616n 0
+ 1617n {dvdd} 1712n {dvdd} 1713n 0 1912n 0 1913n {dvdd} 2016n {dvdd} 2017n 0 2112n 0
+ 2113n {dvdd} 2216n {dvdd} 2217n 0 2312n 0 2313n {dvdd})
VD5 d5_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 800n {dvdd} 801n 0 1200n 0 1201n {dvdd} 1300n {dvdd} 1301n 0 1420n 0
+ 1421n {dvdd} 1508n {dvdd} 1509n 0 1620n 0 1621n {dvdd} 1708n {dvdd} 1709n 0 2108n 0
+ 2109n {dvdd} 2220n {dvdd} 2221n 0 2308n 0 2309n {dvdd})
VD6 d6_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 700n 0
+ 701n {dvdd} 800n {dvdd} 801n 0 1200n 0 1201n {dvdd} 1300n {dvdd} 1301n 0 1424n 0
+ 1425n {dvdd} 1504n {dvdd} 1505n 0 1624n 0 1625n {dvdd} 1704n {dvdd} 1705n 0 2104n 0
+ 2105n {dvdd} 2224n {dvdd} 2225n 0 2304n 0 2305n {dvdd})
VD7 d7_src 0 PWL(0n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 500n {dvdd} 501n 0 600n 0
+ 601n {dvdd} 700n {dvdd} 701n 0 1200n 0 1201n {dvdd} 1300n {dvdd} 1301n 0 1428n 0
+ 1429n {dvdd} 1500n {dvdd} 1501n 0 1628n 0 1629n {dvdd} 1700n {dvdd} 1701n 0 2228n 0
+ 2229n {dvdd} 2300n {dvdd} 2301n 0)
* last step at 2300 ns, run to 2400 ns

* source resistance and pin wires
XRD0 d0_src in0 0 rppd w=0.5u l=2u b=0 m=1
XCD0 in0 0 cparasitic c=10f
XRD1 d1_src in1 0 rppd w=0.5u l=2u b=0 m=1
XCD1 in1 0 cparasitic c=10f
XRD2 d2_src in2 0 rppd w=0.5u l=2u b=0 m=1
XCD2 in2 0 cparasitic c=10f
XRD3 d3_src in3 0 rppd w=0.5u l=2u b=0 m=1
XCD3 in3 0 cparasitic c=10f
XRD4 d4_src in4 0 rppd w=0.5u l=2u b=0 m=1
XCD4 in4 0 cparasitic c=10f
XRD5 d5_src in5 0 rppd w=0.5u l=2u b=0 m=1
XCD5 in5 0 cparasitic c=10f
XRD6 d6_src in6 0 rppd w=0.5u l=2u b=0 m=1
XCD6 in6 0 cparasitic c=10f
XRD7 d7_src in7 0 rppd w=0.5u l=2u b=0 m=1
XCD7 in7 0 cparasitic c=10f

* code level shifters
XLS0 in0 enb d0 db0 dvdd avdd 0 pulvid_lshift
XLS1 in1 enb d1 db1 dvdd avdd 0 pulvid_lshift
XLS2 in2 enb d2 db2 dvdd avdd 0 pulvid_lshift
XLS3 in3 enb d3 db3 dvdd avdd 0 pulvid_lshift
XLS4 in4 enb d4 db4 dvdd avdd 0 pulvid_lshift
XLS5 in5 enb d5 db5 dvdd avdd 0 pulvid_lshift
XLS6 in6 enb d6 db6 dvdd avdd 0 pulvid_lshift
XLS7 in7 enb d7 db7 dvdd avdd 0 pulvid_lshift

* shifter to decoder wires
XWD0 d0 0 cparasitic c=10f
XWDB0 db0 0 cparasitic c=10f
XWD1 d1 0 cparasitic c=10f
XWDB1 db1 0 cparasitic c=10f
XWD2 d2 0 cparasitic c=10f
XWDB2 db2 0 cparasitic c=10f
XWD3 d3 0 cparasitic c=10f
XWDB3 db3 0 cparasitic c=10f
XWD4 d4 0 cparasitic c=10f
XWDB4 db4 0 cparasitic c=10f
XWD5 d5 0 cparasitic c=10f
XWDB5 db5 0 cparasitic c=10f
XWD6 d6 0 cparasitic c=10f
XWDB6 db6 0 cparasitic c=10f
XWD7 d7 0 cparasitic c=10f
XWDB7 db7 0 cparasitic c=10f

* decoder
XDEC d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7
+ rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15 col0 col1 col2 col3 col4 col5 col6 col7 col8
+ col9 col10 col11 col12 col13 col14 col15 colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8
+ colb9 colb10 colb11 colb12 colb13 colb14 colb15 avdd 0 pulvid_decode

* string and tap matrix
XCORE vrefh vrefl tap row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8 colb9 colb10 colb11 colb12 colb13 colb14 colb15
+ en enb avdd 0 pulvid_core

* A looser tolerance than the other benches, for a third less run time. At typical it moved the least
* gap by 0.05 ns. With trtol 25 as well the slow_cold run stopped at a time step too small.
.options klu reltol=3e-4
.tran 0.1n 2.4u 0 5n

.control
run
set wr_singlescale
set wr_vecnames
wrdata decode_gap.txt v(avdd) v(dvdd) v(en) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12)
+ v(row13) v(row14) v(row15) v(rowb0) v(rowb1) v(rowb2) v(rowb3) v(rowb4) v(rowb5) v(rowb6) v(rowb7) v(rowb8)
+ v(rowb9) v(rowb10) v(rowb11) v(rowb12) v(rowb13) v(rowb14) v(rowb15) v(col0) v(col1) v(col2) v(col3) v(col4)
+ v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15) v(colb0)
+ v(colb1) v(colb2) v(colb3) v(colb4) v(colb5) v(colb6) v(colb7) v(colb8) v(colb9) v(colb10) v(colb11)
+ v(colb12) v(colb13) v(colb14) v(colb15)

* power-down current of shifters and decoder before the release
meas tran ipd avg i(VAVDD) from=100n to=200n
let ipd_avdd_na = -1e9 * ipd
echo "ipd_avdd_na = $&ipd_avdd_na"

* peak reference pin currents over the code steps
let irefh = abs(i(VREFH))
let irefl = abs(i(VREFL))
meas tran irefh_max max irefh from=300n to=2.4u
meas tran irefl_max max irefl from=300n to=2.4u
let irefh_peak_ua = 1e6 * irefh_max
let irefl_peak_ua = 1e6 * irefl_max
echo "irefh_peak_ua = $&irefh_peak_ua"
echo "irefl_peak_ua = $&irefl_peak_ua"
.endc
.end
