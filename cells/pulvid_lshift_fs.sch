v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_lshift_fs} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=INB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=DVDD}
T {drives one hv gate} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=INB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {drives one hv gate} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=LATCHN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {beats latch PMOS at 1.08 V gate} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=LATCHP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=INB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {beats latch PMOS at 1.08 V gate} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l17 lab=AVDD}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=LATCHP}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 lab=LATCHN}
C {devices/lab_pin.sym} 20 240 0 0 {name=l20 lab=AVDD}
T {weak, ratioed against M3} 60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 0 {name=l21 lab=AVDD}
C {devices/lab_pin.sym} 380 240 0 0 {name=l22 lab=LATCHN}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 lab=LATCHP}
C {devices/lab_pin.sym} 420 240 0 0 {name=l24 lab=AVDD}
T {weak, ratioed against M4} 460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 0 {name=l25 lab=AVDD}
C {devices/lab_pin.sym} 780 240 0 0 {name=l26 lab=LATCHN}
C {devices/lab_pin.sym} 820 270 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 820 240 0 0 {name=l28 lab=AVDD}
T {output buffer, as pulvid_inv} 860 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 240 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l30 lab=LATCHN}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l32 lab=VSS}
T {output buffer, as pulvid_inv} 1260 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l33 lab=AVDD}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 lab=LATCHP}
C {devices/lab_pin.sym} 20 510 0 0 {name=l35 lab=OUTB}
C {devices/lab_pin.sym} 20 480 0 0 {name=l36 lab=AVDD}
T {output buffer, as pulvid_inv} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l37 lab=OUTB}
C {devices/lab_pin.sym} 380 480 0 0 {name=l38 lab=LATCHP}
C {devices/lab_pin.sym} 420 510 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 420 480 0 0 {name=l40 lab=VSS}
T {output buffer, as pulvid_inv} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 0 {name=l41 lab=LATCHN}
C {devices/lab_pin.sym} 800 510 0 0 {name=l42 lab=VSS}
T {latch wire} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 480 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l43 lab=LATCHP}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l44 lab=VSS}
T {latch wire} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 720 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l45 lab=INB}
C {devices/lab_pin.sym} 0 750 0 0 {name=l46 lab=VSS}
T {local wire} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=M11 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l47 lab=LATCHP}
C {devices/lab_pin.sym} 380 720 0 0 {name=l48 lab=AVDD}
C {devices/lab_pin.sym} 420 750 0 0 {name=l49 lab=HOLD1}
C {devices/lab_pin.sym} 420 720 0 0 {name=l50 lab=VSS}
T {holds OUT low without DVDD, 1 of 4 in series} 460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=M12 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l51 lab=HOLD1}
C {devices/lab_pin.sym} 780 720 0 0 {name=l52 lab=AVDD}
C {devices/lab_pin.sym} 820 750 0 0 {name=l53 lab=HOLD2}
C {devices/lab_pin.sym} 820 720 0 0 {name=l54 lab=VSS}
T {hold, 2 of 4, 400 um total for low current} 860 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=M13 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l55 lab=HOLD2}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l56 lab=AVDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l57 lab=HOLD3}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l58 lab=VSS}
T {hold, 3 of 4} 1260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M14 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l59 lab=HOLD3}
C {devices/lab_pin.sym} -20 960 0 0 {name=l60 lab=AVDD}
C {devices/lab_pin.sym} 20 990 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 20 960 0 0 {name=l62 lab=VSS}
T {hold, 4 of 4} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 960 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 930 0 0 {name=l63 lab=AVDD}
C {devices/lab_pin.sym} 400 990 0 0 {name=l64 lab=LATCHN}
T {pulls LATCHN up with AVDD at power-up} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 960 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 0 {name=l65 lab=LATCHP}
C {devices/lab_pin.sym} 800 990 0 0 {name=l66 lab=VSS}
T {holds LATCHP down at power-up} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 960 0 0 {name=C6 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l68 lab=VSS}
T {keeps OUT under 0.1 V before M8 turns on} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M15 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l69 lab=AVDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l71 lab=PU1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l72 lab=AVDD}
T {keeps LATCHN high without DVDD, 1 of 4 in series} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=M16 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l73 lab=PU1}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l75 lab=PU2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l76 lab=AVDD}
T {pull-up, 2 of 4, 400 um total for low current} 460 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=M17 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l77 lab=PU2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l79 lab=PU3}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l80 lab=AVDD}
T {pull-up, 3 of 4} 860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=M18 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l81 lab=PU3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l83 lab=LATCHN}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l84 lab=AVDD}
T {pull-up, 4 of 4} 1260 1180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 -80 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -300 0 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -300 40 0 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} -300 80 0 0 {name=p6 lab=VSS}
