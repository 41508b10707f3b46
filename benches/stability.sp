pulvid buffer loop stability

* supplies
VAVDD avdd 0 {vdd}

* reference through its source impedance, about 54 ohm, and 5 pF at the pin
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1

* bias block feeding the buffer, BGOOD into its down-shifter
XBIAS vrefh ibias bgood en enb avdd 0 pulvid_bias
XDSH bgood bgood_n dvdd 0 pulvid_dshift

* power-down released and switch closed through the fail-safe level shifters
.param swen_level = 1
VDVDD dvdd 0 {dvdd}
VPDN pdn_src 0 {dvdd}
VSW sw_src 0 {dvdd * swen_level}
XRPDN pdn_src pdn 0 rppd w=0.5u l=2u m=1 b=0
XRSW sw_src sw 0 rppd w=0.5u l=2u m=1 b=0
XLSPD pdn en enb dvdd avdd 0 pulvid_lshift_fs
XLSSW sw swen swenb dvdd avdd 0 pulvid_lshift_fs

* mid-scale tap through 30 kohm
VIN vsrc 0 0.8
XRIN vsrc inp 0 rppd w=1u l=115u m=1 b=0

* buffer with the loop broken between VFB and INN, 20 pF at VOUT
X1 inp inn vfb vout ibias en enb swen swenb swenb avdd 0 pulvid_buffer
XCL vout 0 cap_cmim w=115.47u l=115.47u m=1

* double-injection probe
VPROBE inn vfb DC 0 AC 1
IPROBE 0 inn DC 0 AC 0

.control
save v(inn) v(vfb) vprobe#branch

* Middlebrook's double injection at inputs of 0.3, 0.8 and 1.3 V, switch closed then open
* The voltage and current runs combine as T = (Tv Ti - 1) / (Tv + Ti + 2), so the loading on
* both sides of the break is kept.
set pm_deg = 360
foreach level 1 0
  alterparam swen_level = $level
  reset
  foreach input 0.3 0.8 1.3
    alter vin dc = $input
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 0.1 1g
    let tv = -v(vfb) / v(inn)
    set voltage_run = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 0.1 1g
    let iy = -vprobe#branch
    let ti = -iy / (iy + 1)
    let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac ugf when loop_db=0 fall=1
    meas ac phase find loop_deg when loop_db=0 fall=1
    meas ac gain_db find loop_db at=0.1
    let margin = 180 + phase
    let ugf_mhz = ugf / 1e6
    echo "switch $level input $input V: margin $&margin deg, unity gain $&ugf_mhz MHz, DC gain $&gain_db dB"
    if $&margin < $pm_deg
      set pm_deg = "$&margin"
    end
    if $level = 1
      if $input = 0.8
        set gain_closed_db = "$&gain_db"
        set ugf_closed_mhz = "$&ugf_mhz"
      end
    end
  end
end
echo "pm_deg = $pm_deg"
echo "gain_db = $gain_closed_db"
echo "ugf_mhz = $ugf_closed_mhz"
.endc
.end
