v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_lshift} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one hv gate} 60 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DVDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=INB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives one hv gate} 460 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats latch PMOS at 1.08 V gate} 860 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=LATCHN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {beats latch PMOS at 1.08 V gate} 1260 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=LATCHP}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=INB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, ratioed against M3} 60 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=AVDD}
C {devices/lab_pin.sym} 20 270 0 0 {name=l18 lab=LATCHN}
C {devices/lab_pin.sym} -20 240 0 0 {name=l19 lab=LATCHP}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, ratioed against M4} 460 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 210 0 0 {name=l21 lab=AVDD}
C {devices/lab_pin.sym} 420 270 0 0 {name=l22 lab=LATCHP}
C {devices/lab_pin.sym} 380 240 0 0 {name=l23 lab=LATCHN}
C {devices/lab_pin.sym} 420 240 0 0 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output NOR, stacked pull-up} 860 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 210 0 0 {name=l25 lab=AVDD}
C {devices/lab_pin.sym} 820 270 0 0 {name=l26 lab=OUTM}
C {devices/lab_pin.sym} 780 240 0 0 {name=l27 lab=LATCHN}
C {devices/lab_pin.sym} 820 240 0 0 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the pull-up in power-down} 1260 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l29 lab=OUTM}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l30 lab=OUT}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l31 lab=ENB}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output NOR} 60 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 20 510 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 480 0 0 {name=l35 lab=LATCHN}
C {devices/lab_pin.sym} 20 480 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds OUT low in power-down} 460 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 450 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} 420 510 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l39 lab=ENB}
C {devices/lab_pin.sym} 420 480 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output NAND with EN, as strong as the NOR stack} 860 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 450 0 0 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} 820 510 0 0 {name=l42 lab=OUTB}
C {devices/lab_pin.sym} 780 480 0 0 {name=l43 lab=LATCHP}
C {devices/lab_pin.sym} 820 480 0 0 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds OUTB high in power-down} 1260 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l45 lab=AVDD}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l46 lab=OUTB}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l47 lab=EN}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output NAND, stack of two at twice M8} 60 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 690 0 0 {name=l49 lab=OUTB}
C {devices/lab_pin.sym} 20 750 0 0 {name=l50 lab=STACK}
C {devices/lab_pin.sym} -20 720 0 0 {name=l51 lab=LATCHP}
C {devices/lab_pin.sym} 20 720 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the pull-down in power-down} 460 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 690 0 0 {name=l53 lab=STACK}
C {devices/lab_pin.sym} 420 750 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 380 720 0 0 {name=l55 lab=EN}
C {devices/lab_pin.sym} 420 720 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 720 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {latch wire} 860 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 690 0 0 {name=l57 lab=LATCHN}
C {devices/lab_pin.sym} 800 750 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 720 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {latch wire} 1260 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l59 lab=LATCHP}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
T {local wire} 60 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 930 0 0 {name=l61 lab=INB}
C {devices/lab_pin.sym} 0 990 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak EN from ENB, so OUTB falls after OUT rises at release} 1660 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l69 lab=AVDD}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l71 lab=ENB}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast, OUTB rises soon after OUT falls at power-down} 1660 460 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l75 lab=ENB}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l76 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -80 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=OUTB}
C {devices/ipin.sym} -300 0 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 40 0 0 {name=p5 lab=DVDD}
C {devices/iopin.sym} -300 80 0 0 {name=p6 lab=AVDD}
C {devices/iopin.sym} -300 120 0 0 {name=p7 lab=VSS}
