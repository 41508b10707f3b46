pulvid hold after a code change

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* bit 0 rises at 0.1 us and falls at 1.1 us, and rises again at 1.6 us and falls 100 ns into that
* hold, which restarts it; 1 ns edges through a 1.2 kohm driver and 100 fF of route
VD0 d0_src 0 PWL(0 0 0.1u 0 0.101u {dvdd} 1.1u {dvdd} 1.101u 0 1.6u 0 1.601u {dvdd} 1.7u {dvdd} 1.701u 0)
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XCWD0 d0 0 cparasitic c=100f

* active, the switch closed by SWEN
VENB enb 0 0
VSW swen_h 0 {vdd}

* bit 0 through its shifter, the other bits at rest with code 0
XLS d0 enb dh0 dhb0 dvdd avdd 0 pulvid_lshift
XCHG dh0 0 0 0 0 0 0 0 dhb0 avdd avdd avdd avdd avdd avdd avdd changeb avdd 0 pulvid_change
XHOLD changeb holdb avdd 0 pulvid_oneshot
XTGN swen_h holdb tgb_h avdd 0 pulvid_nand2
XTGI tgb_h tg_h avdd 0 pulvid_inv

* the output switch's gates and the decoder's share of the bit lines
XCTG tg_h 0 cparasitic c=15f
XCTGB tgb_h 0 cparasitic c=50f
XCDH dh0 0 cparasitic c=30f
XCDHB dhb0 0 cparasitic c=30f

.tran 0.1n 2.5u 0 1n

.control
run
let half = v(avdd)[0] / 2
let dhalf = v(dvdd)[0] / 2

* switch open from the code edge to its close, first change and restarted hold
meas tran edge1 when v(d0)=$&dhalf rise=1
meas tran open1 when v(tg_h)=$&half fall=1
meas tran close1 when v(tg_h)=$&half rise=1
meas tran edge3 when v(d0)=$&dhalf fall=2
meas tran close3 when v(tg_h)=$&half rise=3
let open_ns = (open1 - edge1) * 1e9
let hold_ns = (close1 - edge1) * 1e9
let restart_ns = (close3 - edge3) * 1e9

* AVDD current at rest after the holds
meas tran iidle avg i(vavdd) from=2.3u to=2.5u
let idle_na = -iidle * 1e9
print open_ns hold_ns restart_ns idle_na
.endc
.end
