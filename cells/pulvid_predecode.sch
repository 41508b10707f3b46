v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_predecode} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=STACK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=AVDD}
T {weak stack, with C1 sets the 5 to 14 ns rise} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=STACK}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=AVDD}
T {weak stack, with C1 sets the 5 to 14 ns rise} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {empties C1 in under 0.6 ns} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {empties C1 in under 0.6 ns} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 lab=VSS}
T {dominates the line load, so the delay does not rest on wire estimates} 60 220 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -80 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 -40 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 0 0 0 {name=p4 lab=AVDD}
C {devices/iopin.sym} -300 40 0 0 {name=p5 lab=VSS}
