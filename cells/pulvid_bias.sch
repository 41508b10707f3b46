v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_bias} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=VREFH}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=IBIAS}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=BGOOD}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=ENB}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VSS}
T {core loop} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=AVDD}
T {2.5 uA at the bench diode density} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=AVDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=AVDD}
T {matches MP1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=VN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=VN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=S1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {0.3 V overdrive at 2.5 uA} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 w=8u l=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=VN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=S2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {K = 4 of MN1, fingers of MN1 width} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1u l=57.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l17 lab=S2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l18 lab=R12}
T {quarter of 60 kohm, 0.15 V drop} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1u l=57.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l19 lab=R12}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l20 lab=R23}
T {quarter of 60 kohm} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R3 w=1u l=57.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 220 0 0 {name=l21 lab=R23}
C {devices/lab_pin.sym} 0 280 0 0 {name=l22 lab=R34}
T {quarter of 60 kohm} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=R4 w=1u l=57.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l23 lab=R34}
C {devices/lab_pin.sym} 400 280 0 0 {name=l24 lab=S3}
T {quarter of 60 kohm} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MC1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l25 lab=S1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 820 280 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l28 lab=VSS}
T {cut, drop matched to MC2} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MC2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l29 lab=S3}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l32 lab=VSS}
T {cut, 2 mV at 2.5 uA} 1260 290 0 0 0.2 0.2 {}
T {output mirror} -100 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l34 lab=VN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l35 lab=S4}
C {devices/lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
T {1:1 of MN1, sinks 2.5 uA} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MC3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l37 lab=S4}
C {devices/lab_pin.sym} 380 500 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 420 530 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l40 lab=VSS}
T {cut, same drop as MC1} 460 540 0 0 0.2 0.2 {}
T {power-down clamps} -100 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MP3 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} -20 750 0 0 {name=l42 lab=EN}
C {devices/lab_pin.sym} 20 780 0 0 {name=l43 lab=VP}
C {devices/lab_pin.sym} 20 750 0 0 {name=l44 lab=AVDD}
T {minimum, static node} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MN4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l45 lab=VN}
C {devices/lab_pin.sym} 380 750 0 0 {name=l46 lab=ENB}
C {devices/lab_pin.sym} 420 780 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 750 0 0 {name=l48 lab=VSS}
T {minimum, static node} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 750 0 0 {name=MN9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l49 lab=C}
C {devices/lab_pin.sym} 780 750 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 820 780 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 750 0 0 {name=l52 lab=VSS}
T {minimum, static node} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MN13 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l53 lab=H}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l54 lab=ENB}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l56 lab=VSS}
T {minimum, static node} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 750 0 0 {name=MN18 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l200 lab=S1}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l201 lab=ENB}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l203 lab=VSS}
T {minimum, source of MN1, behind MC1} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 750 0 0 {name=MN19 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l204 lab=S3}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l205 lab=ENB}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l207 lab=VSS}
T {minimum, resistor chain, behind MC2} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MN20 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l208 lab=S4}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l209 lab=ENB}
C {devices/lab_pin.sym} 2420 780 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l211 lab=VSS}
T {minimum, source of MN3, behind MC3} 2460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 750 0 0 {name=MN21 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 720 0 0 {name=l212 lab=T}
C {devices/lab_pin.sym} 2780 750 0 0 {name=l213 lab=ENB}
C {devices/lab_pin.sym} 2820 780 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2820 750 0 0 {name=l215 lab=VSS}
T {minimum, replica chain, behind MP7} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 750 0 0 {name=MN22 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 720 0 0 {name=l216 lab=XM}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l217 lab=ENB}
C {devices/lab_pin.sym} 3220 780 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 3220 750 0 0 {name=l219 lab=VSS}
T {minimum, start-up stack, behind MP4} 3260 790 0 0 0.2 0.2 {}
T {start-up} -100 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN5 w=0.5u l=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l57 lab=VP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l59 lab=VN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l60 lab=VSS}
T {long, kick about 20 uA} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP4 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l61 lab=AVDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l63 lab=XM}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l64 lab=AVDD}
T {minimum, logic only} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MP5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l65 lab=XM}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l66 lab=C}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l67 lab=X}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l68 lab=AVDD}
T {minimum, logic only} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MN6 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l69 lab=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l70 lab=C}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l72 lab=VSS}
T {minimum, logic only} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1000 0 0 {name=MN7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l73 lab=X}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l74 lab=ENB}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l76 lab=VSS}
T {minimum, logic only} 1660 1040 0 0 0.2 0.2 {}
T {bias check} -100 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1250 0 0 {name=MP6 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l77 lab=AVDD}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l78 lab=VP}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l79 lab=C}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l80 lab=AVDD}
T {bias copy, 1:1 of MP1} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1250 0 0 {name=MN8 w=0.3u l=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l81 lab=C}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l82 lab=VREFH}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l84 lab=VSS}
T {reference share, trips at 0.17 of bias} 460 1290 0 0 0.2 0.2 {}
T {headroom check} -100 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MP7 w=6u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l85 lab=AVDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l86 lab=VP}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l87 lab=T}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l88 lab=AVDD}
T {replica tail, 2x buffer tail density, 1.9 uA so that H charges within 0.2 us of the start} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R5 w=0.5u l=140u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l89 lab=T}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l90 lab=TM}
T {headroom margin, 0.17 V at the trip (typical)} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R6 w=0.5u l=140u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l91 lab=TM}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l92 lab=TR}
T {headroom margin} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MP8 w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l93 lab=TR}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l94 lab=VREFH}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l95 lab=H}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l96 lab=AVDD}
T {replica pair at the buffer pair's density, so that its Vsg tracks the pair's over temperature} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MN10 w=2u l=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l97 lab=H}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l98 lab=VN}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l100 lab=VSS}
T {0.6 of replica after trip} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MN11 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l101 lab=H}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l102 lab=GB}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l103 lab=HX}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l104 lab=VSS}
T {minimum, switch only} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1750 0 0 {name=MN12 w=0.6u l=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l105 lab=HX}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l106 lab=VN}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l108 lab=VSS}
T {adds 0.09 of replica, hysteresis} 60 1790 0 0 0.2 0.2 {}
T {BGOOD logic} -100 1910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MP9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l109 lab=AVDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l110 lab=C}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l111 lab=GB}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l112 lab=AVDD}
T {minimum, drives one inverter} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MP10 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l113 lab=AVDD}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l114 lab=H}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l115 lab=GB}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l116 lab=AVDD}
T {minimum, drives one inverter} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MP11 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l117 lab=AVDD}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l118 lab=EN}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l119 lab=GB}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l120 lab=AVDD}
T {minimum, drives one inverter} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=MN14 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=l121 lab=GB}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l122 lab=C}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=l123 lab=G1}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l124 lab=VSS}
T {minimum, drives one inverter} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MN15 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l125 lab=G1}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l126 lab=H}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l127 lab=G2}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l128 lab=VSS}
T {minimum, drives one inverter} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2000 0 0 {name=MN16 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l129 lab=G2}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l132 lab=VSS}
T {minimum, drives one inverter} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MP12 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l133 lab=AVDD}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l134 lab=GB}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l135 lab=BGOOD}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l136 lab=AVDD}
T {2x NMOS, drives the route} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2250 0 0 {name=MN17 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2220 0 0 {name=l137 lab=BGOOD}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l138 lab=GB}
C {devices/lab_pin.sym} 420 2280 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 420 2250 0 0 {name=l140 lab=VSS}
T {drives 20 fF in ns} 460 2290 0 0 0.2 0.2 {}
T {wire loads} -100 2410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l141 lab=IBIAS}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l142 lab=VSS}
T {estimate, route to buffer} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2500 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 2470 0 0 {name=l143 lab=BGOOD}
C {devices/lab_pin.sym} 400 2530 0 0 {name=l144 lab=VSS}
T {estimate, route to level shifter} 460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2500 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 2470 0 0 {name=l145 lab=VP}
C {devices/lab_pin.sym} 800 2530 0 0 {name=l146 lab=VSS}
T {estimate, gate line} 860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2470 0 0 {name=l147 lab=VN}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l148 lab=VSS}
T {estimate, gate line} 1260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2500 0 0 {name=C5 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2470 0 0 {name=l149 lab=H}
C {devices/lab_pin.sym} 1600 2530 0 0 {name=l150 lab=VSS}
T {19 fF on H, wire included: its regeneration with GB takes a few ns; the wake-up at slow_hot stopped there with 5 fF (design notes)} 1660 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2500 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 2470 0 0 {name=l151 lab=GB}
C {devices/lab_pin.sym} 2000 2530 0 0 {name=l152 lab=VSS}
T {estimate, comparator node} 2060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2500 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2400 2470 0 0 {name=l153 lab=C}
C {devices/lab_pin.sym} 2400 2530 0 0 {name=l154 lab=VSS}
T {estimate, start-up sense} 2460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2500 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2800 2470 0 0 {name=l155 lab=X}
C {devices/lab_pin.sym} 2800 2530 0 0 {name=l156 lab=VSS}
T {estimate, start-up gate} 2860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 2500 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3200 2470 0 0 {name=l157 lab=G1}
C {devices/lab_pin.sym} 3200 2530 0 0 {name=l158 lab=VSS}
T {estimate, stack node} 3260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 2500 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3600 2470 0 0 {name=l159 lab=HX}
C {devices/lab_pin.sym} 3600 2530 0 0 {name=l160 lab=VSS}
T {estimate, stack node} 3660 2540 0 0 0.2 0.2 {}
