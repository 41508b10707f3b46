v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulvid_buffer} 0 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=VFB}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=EN}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=ENB}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=SWEN}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=SWENB}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=PULL}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=AVDD}
C {devices/iopin.sym} -300 240 0 0 {name=p12 lab=VSS}
T {bias mirrors} -100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=8u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode, long for Ib_top and Ib_bot matching} 40 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_0 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_1 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_2 lab=AVDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M3 l=8u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {class-AB top source, 2 uA, 64 um2} 340 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l1_0 lab=GP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1_1 lab=IBIAS}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1_2 lab=AVDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l1_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feeds the NMOS bias diode, 1 uA} 640 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l2_0 lab=NB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2_1 lab=IBIAS}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l2_2 lab=AVDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l2_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M5 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {feeds the NMOS stack, 1 uA} 940 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l3_0 lab=VBN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3_1 lab=IBIAS}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l3_2 lab=AVDD}
C {devices/lab_pin.sym} 920 0 0 0 {name=l3_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias diode, 1 uA, strong inversion} 1240 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l4_0 lab=NB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l4_1 lab=NB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l4_2 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l4_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M7 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {class-AB bottom sink, 2 uA, 40 um2} 1540 -50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l5_0 lab=GN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l5_1 lab=NB}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l5_2 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l5_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M8 l=10u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PMOS stack sink, 1 uA} 40 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 0 {name=l6_0 lab=VBP}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6_1 lab=NB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l6_2 lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M33 l=10u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail reference sink, 2 uA} 340 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 220 0 0 {name=l7_0 lab=PT}
C {devices/lab_pin.sym} 280 250 0 0 {name=l7_1 lab=NB}
C {devices/lab_pin.sym} 320 280 0 0 {name=l7_2 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l7_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 250 0 0 {name=M34 l=2u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail diode, short to keep its gate light} 640 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 280 0 0 {name=l8_0 lab=PT}
C {devices/lab_pin.sym} 580 250 0 0 {name=l8_1 lab=PT}
C {devices/lab_pin.sym} 620 220 0 0 {name=l8_2 lab=AVDD}
C {devices/lab_pin.sym} 620 250 0 0 {name=l8_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=M2 l=2u w=44.8u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, 28 fingers for 14 uA} 940 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 280 0 0 {name=l9_0 lab=TAIL}
C {devices/lab_pin.sym} 880 250 0 0 {name=l9_1 lab=PT}
C {devices/lab_pin.sym} 920 220 0 0 {name=l9_2 lab=AVDD}
C {devices/lab_pin.sym} 920 250 0 0 {name=l9_3 lab=AVDD}
T {input stage} -100 390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M9 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, 160 um2, well on the tail} 40 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 530 0 0 {name=l10_0 lab=DM}
C {devices/lab_pin.sym} -20 500 0 0 {name=l10_1 lab=INN}
C {devices/lab_pin.sym} 20 470 0 0 {name=l10_2 lab=TAIL}
C {devices/lab_pin.sym} 20 500 0 0 {name=l10_3 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M10 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, 160 um2, well on the tail} 340 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 530 0 0 {name=l11_0 lab=GN}
C {devices/lab_pin.sym} 280 500 0 0 {name=l11_1 lab=INP}
C {devices/lab_pin.sym} 320 470 0 0 {name=l11_2 lab=TAIL}
C {devices/lab_pin.sym} 320 500 0 0 {name=l11_3 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M11 l=3.6u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 130 um2, low gate for pair headroom} 640 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 470 0 0 {name=l12_0 lab=DM}
C {devices/lab_pin.sym} 580 500 0 0 {name=l12_1 lab=DM}
C {devices/lab_pin.sym} 620 530 0 0 {name=l12_2 lab=SL}
C {devices/lab_pin.sym} 620 500 0 0 {name=l12_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=M12 l=3.6u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror, 130 um2, low gate for pair headroom} 940 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 470 0 0 {name=l13_0 lab=GN}
C {devices/lab_pin.sym} 880 500 0 0 {name=l13_1 lab=DM}
C {devices/lab_pin.sym} 920 530 0 0 {name=l13_2 lab=SR}
C {devices/lab_pin.sym} 920 500 0 0 {name=l13_3 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R2 w=2u l=76.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, 10 kohm, cuts mirror offset} 1240 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l14_0 lab=SL}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l14_1 lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R3 w=2u l=76.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, 10 kohm, cuts mirror offset} 1540 450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l15_0 lab=SR}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l15_1 lab=VSS}
T {class-AB output} -100 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=M13 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output PMOS, 24x M15} 40 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 780 0 0 {name=l16_0 lab=VFB}
C {devices/lab_pin.sym} -20 750 0 0 {name=l16_1 lab=GP}
C {devices/lab_pin.sym} 20 720 0 0 {name=l16_2 lab=AVDD}
C {devices/lab_pin.sym} 20 750 0 0 {name=l16_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=M14 l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output NMOS, 24x M18} 340 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 720 0 0 {name=l17_0 lab=VFB}
C {devices/lab_pin.sym} 280 750 0 0 {name=l17_1 lab=GN}
C {devices/lab_pin.sym} 320 780 0 0 {name=l17_2 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 0 {name=l17_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=M15 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS loop diode, 1 uA} 640 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 780 0 0 {name=l18_0 lab=P1}
C {devices/lab_pin.sym} 580 750 0 0 {name=l18_1 lab=P1}
C {devices/lab_pin.sym} 620 720 0 0 {name=l18_2 lab=AVDD}
C {devices/lab_pin.sym} 620 750 0 0 {name=l18_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=M16 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS loop diode, matches M17} 940 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 780 0 0 {name=l19_0 lab=VBP}
C {devices/lab_pin.sym} 880 750 0 0 {name=l19_1 lab=VBP}
C {devices/lab_pin.sym} 920 720 0 0 {name=l19_2 lab=P1}
C {devices/lab_pin.sym} 920 750 0 0 {name=l19_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=M17 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floating PMOS, 1 uA} 1240 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l20_0 lab=GN}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l20_1 lab=VBP}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l20_2 lab=GP}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l20_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS loop diode, 1 uA} 1540 700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l21_0 lab=N1}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l21_1 lab=N1}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l21_2 lab=VSS}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l21_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS loop diode, matches M20} 40 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 0 {name=l22_0 lab=VBN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22_1 lab=VBN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l22_2 lab=N1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l22_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floating NMOS, 1 uA} 340 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 0 {name=l23_0 lab=GP}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l23_1 lab=VBN}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l23_2 lab=GN}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l23_3 lab=VSS}
T {compensation} -100 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C1 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
T {Miller capacitor, 3.0 pF, margin at 0.3 V input against slew at slow bias} 40 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l24_0 lab=VFB}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l24_1 lab=CZ}
C {sg13g2_pr/rppd.sym} 300 1250 0 0 {name=R1 w=1u l=38.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor, 10 kohm, zero in the left half-plane} 340 1200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l25_0 lab=CZ}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l25_1 lab=GN}
T {output switch} -100 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=M21 l=0.45u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch NMOS, 1 kohm at 0.3 V cold} 40 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l26_0 lab=VFB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l26_1 lab=SWEN}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l26_2 lab=VOUT}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l26_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=M22 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch PMOS, holds 3 kohm near 1.3 V hot} 340 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l27_0 lab=VFB}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l27_1 lab=SWENB}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l27_2 lab=VOUT}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l27_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VOUT pull-down, on its own control so that the hold leaves VOUT floating} 640 1450 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l28_0 lab=VOUT}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l28_1 lab=PULL}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l28_2 lab=VSS}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l28_3 lab=VSS}
T {power-down clamps} -100 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 40 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l29_0 lab=IBIAS}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l29_1 lab=EN}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l29_2 lab=AVDD}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l29_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1750 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 340 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l30_0 lab=PT}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l30_1 lab=EN}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l30_2 lab=AVDD}
C {devices/lab_pin.sym} 320 1750 0 0 {name=l30_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1750 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 640 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1780 0 0 {name=l31_0 lab=GP}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l31_1 lab=EN}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l31_2 lab=AVDD}
C {devices/lab_pin.sym} 620 1750 0 0 {name=l31_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1750 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 940 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1780 0 0 {name=l32_0 lab=VBP}
C {devices/lab_pin.sym} 880 1750 0 0 {name=l32_1 lab=EN}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l32_2 lab=AVDD}
C {devices/lab_pin.sym} 920 1750 0 0 {name=l32_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1750 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 1240 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l33_0 lab=P1}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l33_1 lab=EN}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l33_2 lab=AVDD}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l33_3 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1750 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1540 1700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1720 0 0 {name=l34_0 lab=NB}
C {devices/lab_pin.sym} 1480 1750 0 0 {name=l34_1 lab=ENB}
C {devices/lab_pin.sym} 1520 1780 0 0 {name=l34_2 lab=VSS}
C {devices/lab_pin.sym} 1520 1750 0 0 {name=l34_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 40 1950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l35_0 lab=GN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l35_1 lab=ENB}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l35_2 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l35_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2000 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 340 1950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l36_0 lab=VBN}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l36_1 lab=ENB}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l36_2 lab=VSS}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l36_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 640 1950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l37_0 lab=N1}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l37_1 lab=ENB}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l37_2 lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l37_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VFB clamp, discharges the feedback node} 940 1950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1970 0 0 {name=l38_0 lab=VFB}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l38_1 lab=ENB}
C {devices/lab_pin.sym} 920 2030 0 0 {name=l38_2 lab=VSS}
C {devices/lab_pin.sym} 920 2000 0 0 {name=l38_3 lab=VSS}
T {wire loads} -100 2140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
T {VFB wire, estimate} 40 2200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l39_0 lab=VFB}
C {devices/lab_pin.sym} 0 2280 0 0 {name=l39_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2250 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
T {GN wire, estimate} 340 2200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 2220 0 0 {name=l40_0 lab=GN}
C {devices/lab_pin.sym} 300 2280 0 0 {name=l40_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2250 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
T {GP wire, estimate} 640 2200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2220 0 0 {name=l41_0 lab=GP}
C {devices/lab_pin.sym} 600 2280 0 0 {name=l41_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2250 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
T {bias line from the bias block} 940 2200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l42_0 lab=IBIAS}
C {devices/lab_pin.sym} 900 2280 0 0 {name=l42_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2250 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
T {VOUT wire, estimate} 1240 2200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2220 0 0 {name=l43_0 lab=VOUT}
C {devices/lab_pin.sym} 1200 2280 0 0 {name=l43_1 lab=VSS}
