v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_change} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=D6}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=D7}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=DB0}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=DB1}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=DB2}
C {devices/ipin.sym} -300 240 0 0 {name=p12 lab=DB3}
C {devices/ipin.sym} -300 280 0 0 {name=p13 lab=DB4}
C {devices/ipin.sym} -300 320 0 0 {name=p14 lab=DB5}
C {devices/ipin.sym} -300 360 0 0 {name=p15 lab=DB6}
C {devices/ipin.sym} -300 400 0 0 {name=p16 lab=DB7}
C {devices/opin.sym} -300 440 0 0 {name=p17 lab=CHANGEB}
C {devices/iopin.sym} -300 480 0 0 {name=p18 lab=AVDD}
C {devices/iopin.sym} -300 520 0 0 {name=p19 lab=VSS}
T {pull-down, one pair a bit} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=CHANGEB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=D0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=N0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 440 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=N0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=DB0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 840 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=CHANGEB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=N1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=N1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=DB1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 1640 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=CHANGEB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=D2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=N2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 0 {name=l21 lab=N2}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 lab=DB2}
C {devices/lab_pin.sym} 20 280 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 440 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 220 0 0 {name=l25 lab=CHANGEB}
C {devices/lab_pin.sym} 380 250 0 0 {name=l26 lab=D3}
C {devices/lab_pin.sym} 420 280 0 0 {name=l27 lab=N3}
C {devices/lab_pin.sym} 420 250 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 840 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 220 0 0 {name=l29 lab=N3}
C {devices/lab_pin.sym} 780 250 0 0 {name=l30 lab=DB3}
C {devices/lab_pin.sym} 820 280 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 1240 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l33 lab=CHANGEB}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=D4}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l35 lab=N4}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 1640 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l37 lab=N4}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l38 lab=DB4}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 40 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=CHANGEB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=D5}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=N5}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 440 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 470 0 0 {name=l45 lab=N5}
C {devices/lab_pin.sym} 380 500 0 0 {name=l46 lab=DB5}
C {devices/lab_pin.sym} 420 530 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 840 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 470 0 0 {name=l49 lab=CHANGEB}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 lab=D6}
C {devices/lab_pin.sym} 820 530 0 0 {name=l51 lab=N6}
C {devices/lab_pin.sym} 820 500 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 1240 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l53 lab=N6}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=DB6}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the DB device, pulls CHANGEB low within 0.5 ns of a change} 1640 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l57 lab=CHANGEB}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=D7}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l59 lab=N7}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with the D device, pulls CHANGEB low within 0.5 ns of a change} 40 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 0 {name=l61 lab=N7}
C {devices/lab_pin.sym} -20 750 0 0 {name=l62 lab=DB7}
C {devices/lab_pin.sym} 20 780 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l64 lab=VSS}
T {pull-up, stack of pairs} -100 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 40 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l65 lab=AVDD}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l66 lab=D0}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l67 lab=P1}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1140 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 440 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l69 lab=AVDD}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l70 lab=DB0}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l71 lab=P1}
C {devices/lab_pin.sym} 420 1140 0 0 {name=l72 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1140 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 840 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1110 0 0 {name=l73 lab=P1}
C {devices/lab_pin.sym} 780 1140 0 0 {name=l74 lab=D1}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l75 lab=P2}
C {devices/lab_pin.sym} 820 1140 0 0 {name=l76 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1140 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1240 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l77 lab=P1}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l78 lab=DB1}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l79 lab=P2}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1140 0 0 {name=M21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1640 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1110 0 0 {name=l81 lab=P2}
C {devices/lab_pin.sym} 1580 1140 0 0 {name=l82 lab=D2}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l83 lab=P3}
C {devices/lab_pin.sym} 1620 1140 0 0 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1390 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 40 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l85 lab=P2}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l86 lab=DB2}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l87 lab=P3}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1390 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 440 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1360 0 0 {name=l89 lab=P3}
C {devices/lab_pin.sym} 380 1390 0 0 {name=l90 lab=D3}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l91 lab=P4}
C {devices/lab_pin.sym} 420 1390 0 0 {name=l92 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1390 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 840 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1360 0 0 {name=l93 lab=P3}
C {devices/lab_pin.sym} 780 1390 0 0 {name=l94 lab=DB3}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l95 lab=P4}
C {devices/lab_pin.sym} 820 1390 0 0 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1390 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1240 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1360 0 0 {name=l97 lab=P4}
C {devices/lab_pin.sym} 1180 1390 0 0 {name=l98 lab=D4}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l99 lab=P5}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l100 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1390 0 0 {name=M26 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1640 1340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1360 0 0 {name=l101 lab=P4}
C {devices/lab_pin.sym} 1580 1390 0 0 {name=l102 lab=DB4}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l103 lab=P5}
C {devices/lab_pin.sym} 1620 1390 0 0 {name=l104 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1640 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 40 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l105 lab=P5}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l106 lab=D5}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l107 lab=P6}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1640 0 0 {name=M28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 440 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1610 0 0 {name=l109 lab=P5}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l110 lab=DB5}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l111 lab=P6}
C {devices/lab_pin.sym} 420 1640 0 0 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1640 0 0 {name=M29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 840 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1610 0 0 {name=l113 lab=P6}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l114 lab=D6}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l115 lab=P7}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l116 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1640 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1240 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1610 0 0 {name=l117 lab=P6}
C {devices/lab_pin.sym} 1180 1640 0 0 {name=l118 lab=DB6}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l119 lab=P7}
C {devices/lab_pin.sym} 1220 1640 0 0 {name=l120 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1640 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 1640 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1610 0 0 {name=l121 lab=P7}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l122 lab=D7}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l123 lab=CHANGEB}
C {devices/lab_pin.sym} 1620 1640 0 0 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1890 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 um, one of each pair is on at rest, a stack of eight} 40 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1860 0 0 {name=l125 lab=P7}
C {devices/lab_pin.sym} -20 1890 0 0 {name=l126 lab=DB7}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l127 lab=CHANGEB}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l128 lab=AVDD}
T {wire loads} -100 2170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {CHANGEB wire, estimate} 40 2230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2250 0 0 {name=l129 lab=CHANGEB}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l130 lab=VSS}
