* pulvid analog section

.include pulvid_dac.spice

.subckt pulvid_analog AVDD DVDD VSS VREFH VREFL D7 D6 D5 D4 D3 D2 D1 D0 PD SWEN VOUT BGOOD_N

* code level shifters, outputs held low in power-down
XLSD0 D0 enb_h dh0 dhb0 DVDD AVDD VSS pulvid_lshift
XLSD1 D1 enb_h dh1 dhb1 DVDD AVDD VSS pulvid_lshift
XLSD2 D2 enb_h dh2 dhb2 DVDD AVDD VSS pulvid_lshift
XLSD3 D3 enb_h dh3 dhb3 DVDD AVDD VSS pulvid_lshift
XLSD4 D4 enb_h dh4 dhb4 DVDD AVDD VSS pulvid_lshift
XLSD5 D5 enb_h dh5 dhb5 DVDD AVDD VSS pulvid_lshift
XLSD6 D6 enb_h dh6 dhb6 DVDD AVDD VSS pulvid_lshift
XLSD7 D7 enb_h dh7 dhb7 DVDD AVDD VSS pulvid_lshift

* power-down and switch control, fail-safe
* PD is inverted on DVDD first, so that a missing DVDD leaves EN low (power-down) through the fail-safe latch.
XPDINV pdn PD DVDD VSS sg13g2_inv_1
XLSPD pdn en_h enb_h DVDD AVDD VSS pulvid_lshift_fs
XLSSW SWEN swen_h swenb_h DVDD AVDD VSS pulvid_lshift_fs

* hold after a code change
* The shifters hold D and DB both high for 1 to 2 ns while a bit changes, which fires the one-shot. The
* output switch opens for about 250 ns while the pull-down stays off, so the load holds VOUT while the
* column lines recharge and VFB settles behind the switch.
XCHG dh0 dh1 dh2 dh3 dh4 dh5 dh6 dh7 dhb0 dhb1 dhb2 dhb3 dhb4 dhb5 dhb6 dhb7 changeb AVDD VSS pulvid_change
XHOLD changeb holdb AVDD VSS pulvid_oneshot
XTGN swen_h holdb tgb_h AVDD VSS pulvid_nand2
XTGI tgb_h tg_h AVDD VSS pulvid_inv

* converter, the pull-down on the switch control alone
XDAC AVDD VSS VREFH VREFL dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 dhb7 dhb6 dhb5 dhb4 dhb3 dhb2 dhb1 dhb0
+ en_h enb_h tg_h tgb_h swenb_h VOUT bgood pulvid_dac

* bias good to the sequencer
* Two kit inverters square up the level-down shifter's slow edge before it reaches the
* asynchronous reset of every flop in the sequencer.
XDSH bgood bgood_d DVDD VSS pulvid_dshift
XBGI1 bgood_i bgood_d DVDD VSS sg13g2_inv_1
XBGI2 BGOOD_N bgood_i DVDD VSS sg13g2_inv_1

* estimated wire loads of the code and control nets
XCD0 D0 VSS cparasitic c=10f
XCD1 D1 VSS cparasitic c=10f
XCD2 D2 VSS cparasitic c=10f
XCD3 D3 VSS cparasitic c=10f
XCD4 D4 VSS cparasitic c=10f
XCD5 D5 VSS cparasitic c=10f
XCD6 D6 VSS cparasitic c=10f
XCD7 D7 VSS cparasitic c=10f
XCPDN pdn VSS cparasitic c=5f
XCEN en_h VSS cparasitic c=20f
XCENB enb_h VSS cparasitic c=20f
XCSW swen_h VSS cparasitic c=10f
XCSWB swenb_h VSS cparasitic c=10f
XCBG bgood VSS cparasitic c=10f
XCCHG changeb VSS cparasitic c=10f
XCHOLD holdb VSS cparasitic c=10f
XCTG tg_h VSS cparasitic c=10f
XCTGB tgb_h VSS cparasitic c=10f

.ends pulvid_analog
