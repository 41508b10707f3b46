* pulvid signal path

.include pulvid_core.spice

.subckt pulvid_path AVDD VSS VREFH VREFL ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11
+ ROW12 ROW13 ROW14 ROW15 ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7 ROWB8 ROWB9 ROWB10 ROWB11
+ ROWB12 ROWB13 ROWB14 ROWB15 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13
+ COL14 COL15 COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13
+ COLB14 COLB15 EN ENB SWEN SWENB PULL VOUT BGOOD

* string and tap matrix
XCORE VREFH VREFL tap
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROWB0 ROWB1 ROWB2 ROWB3 ROWB4 ROWB5 ROWB6 ROWB7 ROWB8 ROWB9 ROWB10 ROWB11 ROWB12 ROWB13 ROWB14 ROWB15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ COLB0 COLB1 COLB2 COLB3 COLB4 COLB5 COLB6 COLB7 COLB8 COLB9 COLB10 COLB11 COLB12 COLB13 COLB14 COLB15
+ EN ENB AVDD VSS pulvid_core

* bias and buffer
XBIAS VREFH ibias BGOOD EN ENB AVDD VSS pulvid_bias
XBUF tap vfb vfb VOUT ibias EN ENB SWEN SWENB PULL AVDD VSS pulvid_buffer

.ends pulvid_path
