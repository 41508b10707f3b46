pulvid bias-good trips and the error at code 200 against AVDD

.include ../spice/pulvid_dac.spice

* AVDD at the corner's supply, then swept down from 3.6 V and back up, ideal references
VAVDD avdd 0 {vdd}
VREFH vrefh 0 1.3
VREFL vrefl 0 0.3

* code 200, the switch closed and the pull-down off, at AVDD level
XDUT avdd 0 vrefh vrefl avdd avdd 0 0 avdd 0 0 0 0 0 avdd avdd 0 avdd avdd avdd avdd 0 avdd 0 0 vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping, and a tolerance that holds the error to a few uV
.options klu itl1=500 srcsteps=100 reltol=1e-6

.control
set wr_singlescale
set wr_vecnames

* error at the corner's supply
op
let error_vdd_lsb = (v(vout) - 0.3 - 200 / 256) * 256
print error_vdd_lsb

* falling AVDD, BGOOD high until it trips
dc VAVDD 3.6 2.2 -0.01
let error_lsb = (v(vout) - 0.3 - 200 / 256) * 256
wrdata falling.txt v(avdd) v(bgood) error_lsb

* rising AVDD, BGOOD low until it trips
dc VAVDD 2.2 3.6 0.01
let error_lsb = (v(vout) - 0.3 - 200 / 256) * 256
meas dc rise_trip_v find v(avdd) when v(bgood)=1.0 rise=1
meas dc error_3v_lsb find error_lsb at=3.0
print rise_trip_v error_3v_lsb
.endc
.end
