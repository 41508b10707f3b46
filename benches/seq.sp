sequencer on kit cells, power-up and drop

.include build/seq/pulvid_seq.spice

* supplies
VDVDD dvdd 0 {dvdd}
VAVDD avdd 0 {vdd}

* 4 MHz clock and control inputs, 1 ns edges through kit resistors
VCLK clksrc 0 PULSE(0 {dvdd} 100n 1n 1n 124n 250n)
VPD pdsrc 0 PWL(0 {dvdd} 510n {dvdd} 511n 0 10.01u 0 10.011u {dvdd})
VBG bgsrc 0 PWL(0 0 5.013u 0 5.014u {dvdd} 6.013u {dvdd} 6.014u 0)
XRCLK clksrc clk 0 rppd w=0.5u l=2u m=1 b=0
XRPD pdsrc pd 0 rppd w=0.5u l=2u m=1 b=0
XRBG bgsrc bgood_n 0 rppd w=0.5u l=2u m=1 b=0
XWCLK clk 0 cparasitic C=20f
XWPD pd 0 cparasitic C=10f
XWBG bgood_n 0 cparasitic C=10f

* sequencer
X1 clk pd bgood_n swen ready dvdd 0 pulvid_seq

* loads, SWEN into its level shifter, READY off the macro
XS1 swen swenhv swenbhv dvdd avdd 0 pulvid_lshift_fs
XWS swen 0 cparasitic C=20f
XWR ready 0 cparasitic C=50f

.tran 0.5n 10.5u

.control
run
let dhalf = v(dvdd)[0] / 2

* switch closes after PD falls
meas tran swen_t trig v(pd) val=$&dhalf fall=1 targ v(swen) val=$&dhalf rise=1
meas tran ready_t trig v(pd) val=$&dhalf fall=1 targ v(ready) val=$&dhalf rise=1
let swen_us = 1e6 * swen_t
let swen_cycles = swen_t / 250e-9
let ready_cycles = (ready_t - swen_t) / 250e-9
echo "swen_us = $&swen_us"
echo "swen_cycles = $&swen_cycles"
echo "ready_cycles = $&ready_cycles"

* BGOOD_N rising drops the switch at once
meas tran drop_t trig v(bgood_n) val=$&dhalf rise=1 targ v(swen) val=$&dhalf fall=1
meas tran ready_drop_t trig v(bgood_n) val=$&dhalf rise=1 targ v(ready) val=$&dhalf fall=1
let drop_ns = 1e9 * drop_t
let ready_drop_ns = 1e9 * ready_drop_t
echo "drop_ns = $&drop_ns"
echo "ready_drop_ns = $&ready_drop_ns"

* PD rising drops it too
meas tran pd_drop_t trig v(pd) val=$&dhalf rise=1 targ v(swen) val=$&dhalf fall=2
let pd_drop_ns = 1e9 * pd_drop_t
echo "pd_drop_ns = $&pd_drop_ns"

* outputs against the expected state
let errors = 0
compose checks values 0.4e-6 4.9e-6 5.9e-6 9.9e-6 10.4e-6
compose wanted values 0 1 0 1 0
let n = 0
while n < 5
  let when = checks[n]
  meas tran swen_level find v(swen) at=$&when
  meas tran ready_level find v(ready) at=$&when
  let errors = errors + ((swen_level gt dhalf) ne wanted[n]) + ((ready_level gt dhalf) ne wanted[n])
  let n = n + 1
end
echo "seq_errors = $&errors"
.endc
.end
