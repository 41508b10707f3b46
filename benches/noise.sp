pulvid output noise

.include ../spice/pulvid_path.spice

* supply
VAVDD avdd 0 {vdd}

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3 ac 1
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code 128 (row 8, column line 0) at AVDD level through 1.2 kohm, as in the linearity bench
VHIGH high 0 {vdd}
VLOW low 0 0
XRROW0 low row0 0 rppd w=0.5u l=2u b=0 m=1
XRROWB0 high rowb0 0 rppd w=0.5u l=2u b=0 m=1
XRROW1 low row1 0 rppd w=0.5u l=2u b=0 m=1
XRROWB1 high rowb1 0 rppd w=0.5u l=2u b=0 m=1
XRROW2 low row2 0 rppd w=0.5u l=2u b=0 m=1
XRROWB2 high rowb2 0 rppd w=0.5u l=2u b=0 m=1
XRROW3 low row3 0 rppd w=0.5u l=2u b=0 m=1
XRROWB3 high rowb3 0 rppd w=0.5u l=2u b=0 m=1
XRROW4 low row4 0 rppd w=0.5u l=2u b=0 m=1
XRROWB4 high rowb4 0 rppd w=0.5u l=2u b=0 m=1
XRROW5 low row5 0 rppd w=0.5u l=2u b=0 m=1
XRROWB5 high rowb5 0 rppd w=0.5u l=2u b=0 m=1
XRROW6 low row6 0 rppd w=0.5u l=2u b=0 m=1
XRROWB6 high rowb6 0 rppd w=0.5u l=2u b=0 m=1
XRROW7 low row7 0 rppd w=0.5u l=2u b=0 m=1
XRROWB7 high rowb7 0 rppd w=0.5u l=2u b=0 m=1
XRROW8 high row8 0 rppd w=0.5u l=2u b=0 m=1
XRROWB8 low rowb8 0 rppd w=0.5u l=2u b=0 m=1
XRROW9 low row9 0 rppd w=0.5u l=2u b=0 m=1
XRROWB9 high rowb9 0 rppd w=0.5u l=2u b=0 m=1
XRROW10 low row10 0 rppd w=0.5u l=2u b=0 m=1
XRROWB10 high rowb10 0 rppd w=0.5u l=2u b=0 m=1
XRROW11 low row11 0 rppd w=0.5u l=2u b=0 m=1
XRROWB11 high rowb11 0 rppd w=0.5u l=2u b=0 m=1
XRROW12 low row12 0 rppd w=0.5u l=2u b=0 m=1
XRROWB12 high rowb12 0 rppd w=0.5u l=2u b=0 m=1
XRROW13 low row13 0 rppd w=0.5u l=2u b=0 m=1
XRROWB13 high rowb13 0 rppd w=0.5u l=2u b=0 m=1
XRROW14 low row14 0 rppd w=0.5u l=2u b=0 m=1
XRROWB14 high rowb14 0 rppd w=0.5u l=2u b=0 m=1
XRROW15 low row15 0 rppd w=0.5u l=2u b=0 m=1
XRROWB15 high rowb15 0 rppd w=0.5u l=2u b=0 m=1
XRCOL0 high col0 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB0 low colb0 0 rppd w=0.5u l=2u b=0 m=1
XRCOL1 low col1 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB1 high colb1 0 rppd w=0.5u l=2u b=0 m=1
XRCOL2 low col2 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB2 high colb2 0 rppd w=0.5u l=2u b=0 m=1
XRCOL3 low col3 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB3 high colb3 0 rppd w=0.5u l=2u b=0 m=1
XRCOL4 low col4 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB4 high colb4 0 rppd w=0.5u l=2u b=0 m=1
XRCOL5 low col5 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB5 high colb5 0 rppd w=0.5u l=2u b=0 m=1
XRCOL6 low col6 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB6 high colb6 0 rppd w=0.5u l=2u b=0 m=1
XRCOL7 low col7 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB7 high colb7 0 rppd w=0.5u l=2u b=0 m=1
XRCOL8 low col8 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB8 high colb8 0 rppd w=0.5u l=2u b=0 m=1
XRCOL9 low col9 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB9 high colb9 0 rppd w=0.5u l=2u b=0 m=1
XRCOL10 low col10 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB10 high colb10 0 rppd w=0.5u l=2u b=0 m=1
XRCOL11 low col11 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB11 high colb11 0 rppd w=0.5u l=2u b=0 m=1
XRCOL12 low col12 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB12 high colb12 0 rppd w=0.5u l=2u b=0 m=1
XRCOL13 low col13 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB13 high colb13 0 rppd w=0.5u l=2u b=0 m=1
XRCOL14 low col14 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB14 high colb14 0 rppd w=0.5u l=2u b=0 m=1
XRCOL15 low col15 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB15 high colb15 0 rppd w=0.5u l=2u b=0 m=1

* powered up, output switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSW sw_src 0 {vdd}
VSWB swb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1
XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB swb_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8 colb9 colb10 colb11 colb12 colb13 colb14 colb15
+ en enb sw swb swb vout bgood pulvid_path

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* a lone rppd unit, open at one end, and a copy with 1 V across it for its resistance
VRN rn_src 0 0 ac 1
XRN rn_src rn 0 rppd w=0.5u l=2u b=0 m=1
VRR rr_src 0 1
XRR rr_src rr 0 rppd w=0.5u l=2u b=0 m=1
VRRI rr 0 0
BTEMP temp 0 V = temper

* no KLU, which the noise analysis does not support
.options itl1=500 srcsteps=100 reltol=1e-6

.control
* output noise, with every generator's share
noise v(vout) VREFL dec 20 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vout_noise_uv = onoise_total * 1e6
print vout_noise_uv
set filetype=ascii
write noise_total.raw all

* thermal noise of the lone unit at 1 kHz
noise v(rn) VRN lin 1 1k 1k
let rppd_density_nv = onoise_spectrum * 1e9
print rppd_density_nv

* The operating point comes last: run ahead of the noise analyses, it left their own one unsolved.
op
let rppd_ohm = 1 / i(vrri)
let rppd_4ktr_nv = sqrt(4 * 1.380649e-23 * (v(temp) + 273.15) * rppd_ohm) * 1e9
let rppd_ratio = noise3.rppd_density_nv / rppd_4ktr_nv
let vout_v = v(vout)
print rppd_ohm rppd_4ktr_nv rppd_ratio vout_v
.endc
.end
