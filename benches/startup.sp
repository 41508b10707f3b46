bias start-up after supply ramps and power-down

* reference pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1

* AVDD ramp in 10 us with EN high
VAA avdd_a 0 PWL(0 0 1u 0 11u {vdd})
VENA en_src_a 0 PWL(0 0 1u 0 11u {vdd})
VENBA enb_src_a 0 0
XRENA en_src_a en_a 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENA en_a 0 cparasitic C=20f $ EN route estimate
XRENBA enb_src_a enb_a 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENBA enb_a 0 cparasitic C=20f $ EN route estimate
X1 vrefh ibias_a bgood_a en_a enb_a avdd_a 0 pulvid_bias

* AVDD ramp in 1 ms with EN high
VAB avdd_b 0 PWL(0 0 1u 0 1001u {vdd})
VENB en_src_b 0 PWL(0 0 1u 0 1001u {vdd})
VENBB enb_src_b 0 0
XRENB en_src_b en_b 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENB en_b 0 cparasitic C=20f $ EN route estimate
XRENBB enb_src_b enb_b 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENBB enb_b 0 cparasitic C=20f $ EN route estimate
X2 vrefh ibias_b bgood_b en_b enb_b avdd_b 0 pulvid_bias

* AVDD settled, EN rises at 20 us
VAC avdd_c 0 {vdd}
VENC en_src_c 0 PWL(0 0 20u 0 20.002u {vdd})
VENBC enb_src_c 0 PWL(0 {vdd} 20u {vdd} 20.002u 0)
XRENC en_src_c en_c 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENC en_c 0 cparasitic C=20f $ EN route estimate
XRENBC enb_src_c enb_c 0 rppd w=1u l=7.5u m=1 b=0 $ 2 kohm source impedance
XCENBC enb_c 0 cparasitic C=20f $ EN route estimate
X3 vrefh ibias_c bgood_c en_c enb_c avdd_c 0 pulvid_bias

* buffer bias diode and input stage at code 255
VIBA avdd_a sd_a 0
XDA ibias_a ibias_a sd_a avdd_a sg13_hv_pmos w=4u l=2u ng=1 m=1 $ bias diode, 2.5 uA
XTA tail_a ibias_a avdd_a avdd_a sg13_hv_pmos w=22.4u l=2u ng=4 m=1 $ tail, 14 uA
XPA1 pd1_a vrefh tail_a avdd_a sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XPA2 pd2_a vrefh tail_a avdd_a sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XLA1 pd1_a pd1_a 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
XLA2 pd2_a pd2_a 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
VIBB avdd_b sd_b 0
XDB ibias_b ibias_b sd_b avdd_b sg13_hv_pmos w=4u l=2u ng=1 m=1 $ bias diode, 2.5 uA
XTB tail_b ibias_b avdd_b avdd_b sg13_hv_pmos w=22.4u l=2u ng=4 m=1 $ tail, 14 uA
XPB1 pd1_b vrefh tail_b avdd_b sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XPB2 pd2_b vrefh tail_b avdd_b sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XLB1 pd1_b pd1_b 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
XLB2 pd2_b pd2_b 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
VIBC avdd_c sd_c 0
XDC ibias_c ibias_c sd_c avdd_c sg13_hv_pmos w=4u l=2u ng=1 m=1 $ bias diode, 2.5 uA
XTC tail_c ibias_c avdd_c avdd_c sg13_hv_pmos w=22.4u l=2u ng=4 m=1 $ tail, 14 uA
XPC1 pd1_c vrefh tail_c avdd_c sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XPC2 pd2_c vrefh tail_c avdd_c sg13_hv_pmos w=40u l=4u ng=4 m=1 $ pair, 160 um2
XLC1 pd1_c pd1_c 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load
XLC2 pd2_c pd2_c 0 0 sg13_hv_nmos w=10u l=4u ng=2 m=1 $ mirror load

* BGOOD level-shifter input on DVDD
VDV dvdd 0 {dvdd}
XGA gl_a bgood_a 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ shifter input
XGB gl_b bgood_b 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ shifter input
XGC gl_c bgood_c 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ shifter input
XHA gl_a bgood_a dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ shifter input
XHB gl_b bgood_b dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ shifter input
XHC gl_c bgood_c dvdd dvdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ shifter input

.control
save i(VIBA) i(VIBB) i(VIBC) v(avdd_c) v(bgood_a) v(bgood_b) v(bgood_c) @n.x3.xmn5.nsg13_hv_nmos[ids] @n.x3.xmn8.nsg13_hv_nmos[ids]
tran 20n 1.06m
echo transient done

* settled bias currents
meas tran ifin_a avg i(VIBA) from=1.05m to=1.06m
meas tran ifin_b avg i(VIBB) from=1.05m to=1.06m
meas tran ifin_c avg i(VIBC) from=1.05m to=1.06m

* time to 90 percent from the later of supply and enable
let i90_a = 0.9 * ifin_a
let i90_b = 0.9 * ifin_b
let i90_c = 0.9 * ifin_c
meas tran t90_a when i(VIBA)=$&i90_a rise=1
meas tran t90_b when i(VIBB)=$&i90_b rise=1
meas tran t90_c when i(VIBC)=$&i90_c rise=1
let d_a = (t90_a - 10.5u) / 1u
let d_b = (t90_b - 951u) / 1u
let d_c = (t90_c - 20.001u) / 1u

* clip at zero where the bias already runs
let start_10us_us = (d_a + abs(d_a)) / 2
let start_1ms_us = (d_b + abs(d_b)) / 2
let start_pd_us = (d_c + abs(d_c)) / 2
let start_us = start_10us_us
if start_1ms_us > start_us
  let start_us = start_1ms_us
end
if start_pd_us > start_us
  let start_us = start_pd_us
end

* check BGOOD rises in every case
meas tran vdd_c avg v(avdd_c) from=1.05m to=1.06m
let half = 0.5 * vdd_c
meas tran tbg_a when v(bgood_a)=$&half rise=1
meas tran tbg_b when v(bgood_b)=$&half rise=1
meas tran tbg_c when v(bgood_c)=$&half rise=1
let bgood_us = (tbg_c - 20.001u) / 1u
let ibias_ua = ifin_c / 1u

* start-up branch, kick and settled
meas tran isupk max @n.x3.xmn5.nsg13_hv_nmos[ids] from=20u to=21u
meas tran isu avg @n.x3.xmn5.nsg13_hv_nmos[ids] from=1.0m to=1.06m
let istartup_peak_ua = isupk / 1u
let istartup_na = isu / 1n

* bias current at which the bias check trips
meas tran iref avg @n.x3.xmn8.nsg13_hv_nmos[ids] from=1.0m to=1.06m
let trip_ua = iref / 1u
let trip_ratio = iref / ifin_c
print start_10us_us start_1ms_us start_pd_us start_us ibias_ua bgood_us istartup_na istartup_peak_ua trip_ua trip_ratio
.endc
.end
