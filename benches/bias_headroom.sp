bias headroom trip on a slow supply ramp

* supply up to the corner's level in 1 ms, held 90 us, on to 3.6 V at the same rate, down in 1 ms
* The climb past the corner's level times the trip of a part that stays low there.
.param tclimb = {1101u + (3.6 - vdd) * 1m / vdd}
.param ttop = {tclimb + 90u}
.param tend = {ttop + 1m}
VAVDD avdd 0 PWL(0 0 10u 0 1010u {vdd} 1100u {vdd} {tclimb} 3.6 {ttop} 3.6 {tend} 0)
VIDD avdd avdd_dut 0
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1

* enable follows the supply
VEN en_src 0 PWL(0 0 10u 0 1010u {vdd} 1100u {vdd} {tclimb} 3.6 {ttop} 3.6 {tend} 0)
VENB enb_src 0 0
XREN en_src en 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCEN en 0 cparasitic C=20f $ EN route estimate
XRENB enb_src enb 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENB enb 0 cparasitic C=20f $ EN route estimate
X1 vrefh ibias bgood en enb avdd_dut 0 pulvid_bias

* buffer bias diode and input stage at code 255
VIB avdd sd 0
XD ibias ibias sd avdd sg13_hv_pmos w=4u l=2u ng=1 m=1 $ bias diode, 2.5 uA
VIT avdd st 0
XT tail ibias st avdd sg13_hv_pmos w=22.4u l=2u ng=4 m=1 $ tail, 14 uA
XP1 pd1 vrefh tail avdd sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XP2 pd2 vrefh tail avdd sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XL1 pd1 pd1 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
XL2 pd2 pd2 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load

* BGOOD level-shifter input on DVDD
VDV dvdd 0 {dvdd}
XG gl bgood 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ shifter input
XH gl bgood dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ shifter input

.control
save v(avdd) v(bgood) i(VIB) i(VIT)
tran 200n 2400u
echo transient done

* settled bias current at the top of the ramp
meas tran ibfin avg i(VIB) from=1050u to=1100u

* supply level at each event on the way up
* The stand-in tail at 95 percent of its 3.0 V current marks the lowest AVDD for code 255.
let bdiff = v(bgood) - 0.5 * v(avdd)
let i90 = 0.9 * ibfin
meas tran t1v when v(avdd)=1.0 rise=1
meas tran t3v when v(avdd)=2.999 rise=1
meas tran it3v find i(VIT) at=$&t3v
let t95 = 0.95 * it3v
* Below 1 V the idle output sits at tens of mV, which the half-supply test would count as a rise.
meas tran tbg when bdiff=0 rise=1 from=$&t1v
meas tran tib when i(VIB)=$&i90 rise=1
meas tran ttl when i(VIT)=$&t95 rise=1
meas tran bgood_avdd_v find v(avdd) at=$&tbg
meas tran ibias_avdd_v find v(avdd) at=$&tib
meas tran min_avdd_v find v(avdd) at=$&ttl
meas tran bgood_early_v max v(bgood) from=$&t1v to=$&ttl

* BGOOD after 90 us at the corner's level
meas tran bgood_top_v find v(bgood) at=1099u

* BGOOD drop on the way down
meas tran tbf when bdiff=0 fall=1 from=1100u
meas tran bgood_fall_v find v(avdd) at=$&tbf
let margin_v = bgood_avdd_v - min_avdd_v
let hysteresis_v = bgood_avdd_v - bgood_fall_v
print bgood_avdd_v ibias_avdd_v min_avdd_v margin_v bgood_top_v bgood_fall_v hysteresis_v bgood_early_v
.endc
.end
