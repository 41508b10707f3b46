v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_oneshot} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=CHANGEB}
C {devices/opin.sym} -300 -160 0 0 {name=p2 lab=HOLDB}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=AVDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
T {timing} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {resets C1 to AVDD within the 1 to 2 ns of a code change} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CHANGEB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=AVDD}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=14.4u l=14.4u m=1 spiceprefix=X}
T {0.31 pF, with R1, R2 and the 8:1 mirror sets the hold} 440 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=VT}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {starved discharge, one unit of the mirror, 3 uA} 840 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=VT}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {empties C1 once HOLDB is high, so VT never rests near the trip; closed from the end of the chain, not from TRIP, it leaves the trip crossing to the ramp alone} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=VT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=HOLDB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=LATCH}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the latch, so M1 resets without a fight} 1640 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l15 lab=LATCH}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 lab=CHANGEB}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 lab=VSS}
T {bias, on only during the hold} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 390 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feeds the bias only during the hold, 24 uA} 40 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 360 0 0 {name=l19 lab=AVDD}
C {devices/lab_pin.sym} -20 390 0 0 {name=l20 lab=HOLDB}
C {devices/lab_pin.sym} 20 420 0 0 {name=l21 lab=RTOP}
C {devices/lab_pin.sym} 20 390 0 0 {name=l22 lab=AVDD}
C {sg13g2_pr/rppd.sym} 400 390 0 0 {name=R1 w=0.5u l=96.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm} 440 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 360 0 0 {name=l23 lab=RTOP}
C {devices/lab_pin.sym} 400 420 0 0 {name=l24 lab=RMID}
C {sg13g2_pr/rppd.sym} 800 390 0 0 {name=R2 w=0.5u l=96.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {50 kohm} 840 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 360 0 0 {name=l25 lab=RMID}
C {devices/lab_pin.sym} 800 420 0 0 {name=l26 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 390 0 0 {name=M6 l=2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode, eight units of M2} 1240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l27 lab=VBN}
C {devices/lab_pin.sym} 1180 390 0 0 {name=l28 lab=VBN}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 390 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shuts the mirror between holds} 1640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l31 lab=VBN}
C {devices/lab_pin.sym} 1580 390 0 0 {name=l32 lab=HOLDB}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1620 390 0 0 {name=l34 lab=VSS}
T {trip} -100 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, trips near the diode's gate voltage, so the hold tracks R1 R2 C1} 40 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 750 0 0 {name=l35 lab=AVDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l36 lab=VT}
C {devices/lab_pin.sym} 20 810 0 0 {name=l37 lab=TRIP}
C {devices/lab_pin.sym} 20 780 0 0 {name=l38 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls TRIP low within a ns of the reset} 440 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 750 0 0 {name=l39 lab=TRIP}
C {devices/lab_pin.sym} 380 780 0 0 {name=l40 lab=VT}
C {devices/lab_pin.sym} 420 810 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 420 780 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {squares the trip edge} 840 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 750 0 0 {name=l43 lab=AVDD}
C {devices/lab_pin.sym} 780 780 0 0 {name=l44 lab=TRIP}
C {devices/lab_pin.sym} 820 810 0 0 {name=l45 lab=HOLD}
C {devices/lab_pin.sym} 820 780 0 0 {name=l46 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {squares the trip edge} 1240 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l47 lab=HOLD}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l48 lab=TRIP}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 780 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the switch gate and the bias switches} 1640 730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l51 lab=AVDD}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l52 lab=HOLD}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l53 lab=HOLDB}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l54 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1030 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the switch gate and the bias switches} 40 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l55 lab=HOLDB}
C {devices/lab_pin.sym} -20 1030 0 0 {name=l56 lab=HOLD}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l58 lab=VSS}
T {wire loads} -100 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1420 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {HOLDB wire, estimate} 40 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l59 lab=HOLDB}
C {devices/lab_pin.sym} 0 1450 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1420 0 0 {name=C3 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
T {19 fF on TRIP, wire included: the trip edge takes about 10 ns, and runs stopped at the trip with 5 fF (design notes)} 440 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l61 lab=TRIP}
C {devices/lab_pin.sym} 400 1450 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1420 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
T {HOLD wire, estimate} 840 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 1390 0 0 {name=l63 lab=HOLD}
C {devices/lab_pin.sym} 800 1450 0 0 {name=l64 lab=VSS}
