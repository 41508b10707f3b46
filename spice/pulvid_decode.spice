* pulvid row and column decoder

.subckt pulvid_decode D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 ROW0 ROW1 ROW2 ROW3
+ ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 ROWB0 ROWB1 ROWB2 ROWB3 ROWB4
+ ROWB5 ROWB6 ROWB7 ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15 COL0 COL1 COL2 COL3 COL4
+ COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 COLB0 COLB1 COLB2 COLB3 COLB4 COLB5
+ COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15 AVDD VSS

* fold column bits with D4, E = D xor D4
XF0A D0 DB4 F0A AVDD VSS pulvid_nand2
XF0B DB0 D4 F0B AVDD VSS pulvid_nand2
XF0C F0A F0B E0 AVDD VSS pulvid_nand2
XF0D D0 D4 F0D AVDD VSS pulvid_nand2
XF0E DB0 DB4 F0E AVDD VSS pulvid_nand2
XF0F F0D F0E EB0 AVDD VSS pulvid_nand2
XF1A D1 DB4 F1A AVDD VSS pulvid_nand2
XF1B DB1 D4 F1B AVDD VSS pulvid_nand2
XF1C F1A F1B E1 AVDD VSS pulvid_nand2
XF1D D1 D4 F1D AVDD VSS pulvid_nand2
XF1E DB1 DB4 F1E AVDD VSS pulvid_nand2
XF1F F1D F1E EB1 AVDD VSS pulvid_nand2
XF2A D2 DB4 F2A AVDD VSS pulvid_nand2
XF2B DB2 D4 F2B AVDD VSS pulvid_nand2
XF2C F2A F2B E2 AVDD VSS pulvid_nand2
XF2D D2 D4 F2D AVDD VSS pulvid_nand2
XF2E DB2 DB4 F2E AVDD VSS pulvid_nand2
XF2F F2D F2E EB2 AVDD VSS pulvid_nand2
XF3A D3 DB4 F3A AVDD VSS pulvid_nand2
XF3B DB3 D4 F3B AVDD VSS pulvid_nand2
XF3C F3A F3B E3 AVDD VSS pulvid_nand2
XF3D D3 D4 F3D AVDD VSS pulvid_nand2
XF3E DB3 DB4 F3E AVDD VSS pulvid_nand2
XF3F F3D F3E EB3 AVDD VSS pulvid_nand2

* row predecode, low pair D5 D4
* The predecode gates fall fast and rise 5 to 14 ns late. An old select releases its switches within two
* gate delays of a code change and a new one turns them on only after the slow rise, so the old row and
* column break before the new ones make. This holds while D and DB are never low together for long, and
* the shifters hold both high while a bit changes.
XRL0 D5 D4 RL0 AVDD VSS pulvid_predecode
XRL1 D5 DB4 RL1 AVDD VSS pulvid_predecode
XRL2 DB5 D4 RL2 AVDD VSS pulvid_predecode
XRL3 DB5 DB4 RL3 AVDD VSS pulvid_predecode

* row predecode, high pair D7 D6
XRH0 D7 D6 RH0 AVDD VSS pulvid_predecode
XRH1 D7 DB6 RH1 AVDD VSS pulvid_predecode
XRH2 DB7 D6 RH2 AVDD VSS pulvid_predecode
XRH3 DB7 DB6 RH3 AVDD VSS pulvid_predecode

* column predecode, low pair
XCL0 E1 E0 CL0 AVDD VSS pulvid_predecode
XCL1 E1 EB0 CL1 AVDD VSS pulvid_predecode
XCL2 EB1 E0 CL2 AVDD VSS pulvid_predecode
XCL3 EB1 EB0 CL3 AVDD VSS pulvid_predecode

* column predecode, high pair
XCH0 E3 E2 CH0 AVDD VSS pulvid_predecode
XCH1 E3 EB2 CH1 AVDD VSS pulvid_predecode
XCH2 EB3 E2 CH2 AVDD VSS pulvid_predecode
XCH3 EB3 EB2 CH3 AVDD VSS pulvid_predecode

* row drivers
XR0N RL0 RH0 ROWB0 AVDD VSS pulvid_nand2
XR0I ROWB0 ROW0 AVDD VSS pulvid_inv
XR1N RL1 RH0 ROWB1 AVDD VSS pulvid_nand2
XR1I ROWB1 ROW1 AVDD VSS pulvid_inv
XR2N RL2 RH0 ROWB2 AVDD VSS pulvid_nand2
XR2I ROWB2 ROW2 AVDD VSS pulvid_inv
XR3N RL3 RH0 ROWB3 AVDD VSS pulvid_nand2
XR3I ROWB3 ROW3 AVDD VSS pulvid_inv
XR4N RL0 RH1 ROWB4 AVDD VSS pulvid_nand2
XR4I ROWB4 ROW4 AVDD VSS pulvid_inv
XR5N RL1 RH1 ROWB5 AVDD VSS pulvid_nand2
XR5I ROWB5 ROW5 AVDD VSS pulvid_inv
XR6N RL2 RH1 ROWB6 AVDD VSS pulvid_nand2
XR6I ROWB6 ROW6 AVDD VSS pulvid_inv
XR7N RL3 RH1 ROWB7 AVDD VSS pulvid_nand2
XR7I ROWB7 ROW7 AVDD VSS pulvid_inv
XR8N RL0 RH2 ROWB8 AVDD VSS pulvid_nand2
XR8I ROWB8 ROW8 AVDD VSS pulvid_inv
XR9N RL1 RH2 ROWB9 AVDD VSS pulvid_nand2
XR9I ROWB9 ROW9 AVDD VSS pulvid_inv
XR10N RL2 RH2 ROWB10 AVDD VSS pulvid_nand2
XR10I ROWB10 ROW10 AVDD VSS pulvid_inv
XR11N RL3 RH2 ROWB11 AVDD VSS pulvid_nand2
XR11I ROWB11 ROW11 AVDD VSS pulvid_inv
XR12N RL0 RH3 ROWB12 AVDD VSS pulvid_nand2
XR12I ROWB12 ROW12 AVDD VSS pulvid_inv
XR13N RL1 RH3 ROWB13 AVDD VSS pulvid_nand2
XR13I ROWB13 ROW13 AVDD VSS pulvid_inv
XR14N RL2 RH3 ROWB14 AVDD VSS pulvid_nand2
XR14I ROWB14 ROW14 AVDD VSS pulvid_inv
XR15N RL3 RH3 ROWB15 AVDD VSS pulvid_nand2
XR15I ROWB15 ROW15 AVDD VSS pulvid_inv

* column drivers
XC0N CL0 CH0 COLB0 AVDD VSS pulvid_nand2
XC0I COLB0 COL0 AVDD VSS pulvid_inv
XC1N CL1 CH0 COLB1 AVDD VSS pulvid_nand2
XC1I COLB1 COL1 AVDD VSS pulvid_inv
XC2N CL2 CH0 COLB2 AVDD VSS pulvid_nand2
XC2I COLB2 COL2 AVDD VSS pulvid_inv
XC3N CL3 CH0 COLB3 AVDD VSS pulvid_nand2
XC3I COLB3 COL3 AVDD VSS pulvid_inv
XC4N CL0 CH1 COLB4 AVDD VSS pulvid_nand2
XC4I COLB4 COL4 AVDD VSS pulvid_inv
XC5N CL1 CH1 COLB5 AVDD VSS pulvid_nand2
XC5I COLB5 COL5 AVDD VSS pulvid_inv
XC6N CL2 CH1 COLB6 AVDD VSS pulvid_nand2
XC6I COLB6 COL6 AVDD VSS pulvid_inv
XC7N CL3 CH1 COLB7 AVDD VSS pulvid_nand2
XC7I COLB7 COL7 AVDD VSS pulvid_inv
XC8N CL0 CH2 COLB8 AVDD VSS pulvid_nand2
XC8I COLB8 COL8 AVDD VSS pulvid_inv
XC9N CL1 CH2 COLB9 AVDD VSS pulvid_nand2
XC9I COLB9 COL9 AVDD VSS pulvid_inv
XC10N CL2 CH2 COLB10 AVDD VSS pulvid_nand2
XC10I COLB10 COL10 AVDD VSS pulvid_inv
XC11N CL3 CH2 COLB11 AVDD VSS pulvid_nand2
XC11I COLB11 COL11 AVDD VSS pulvid_inv
XC12N CL0 CH3 COLB12 AVDD VSS pulvid_nand2
XC12I COLB12 COL12 AVDD VSS pulvid_inv
XC13N CL1 CH3 COLB13 AVDD VSS pulvid_nand2
XC13I COLB13 COL13 AVDD VSS pulvid_inv
XC14N CL2 CH3 COLB14 AVDD VSS pulvid_nand2
XC14I COLB14 COL14 AVDD VSS pulvid_inv
XC15N CL3 CH3 COLB15 AVDD VSS pulvid_nand2
XC15I COLB15 COL15 AVDD VSS pulvid_inv

* wire loads, predecode lines run the decoder length
XWRL0 RL0 VSS cparasitic C=10f
XWRL1 RL1 VSS cparasitic C=10f
XWRL2 RL2 VSS cparasitic C=10f
XWRL3 RL3 VSS cparasitic C=10f
XWRH0 RH0 VSS cparasitic C=10f
XWRH1 RH1 VSS cparasitic C=10f
XWRH2 RH2 VSS cparasitic C=10f
XWRH3 RH3 VSS cparasitic C=10f
XWCL0 CL0 VSS cparasitic C=10f
XWCL1 CL1 VSS cparasitic C=10f
XWCL2 CL2 VSS cparasitic C=10f
XWCL3 CL3 VSS cparasitic C=10f
XWCH0 CH0 VSS cparasitic C=10f
XWCH1 CH1 VSS cparasitic C=10f
XWCH2 CH2 VSS cparasitic C=10f
XWCH3 CH3 VSS cparasitic C=10f

* wire loads, folded bits
XWE0 E0 VSS cparasitic C=4f
XWEB0 EB0 VSS cparasitic C=4f
XWE1 E1 VSS cparasitic C=4f
XWEB1 EB1 VSS cparasitic C=4f
XWE2 E2 VSS cparasitic C=4f
XWEB2 EB2 VSS cparasitic C=4f
XWE3 E3 VSS cparasitic C=4f
XWEB3 EB3 VSS cparasitic C=4f

.ends pulvid_decode
