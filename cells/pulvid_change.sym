v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D0 dir=in}
L 4 -100 -20 -80 -20 {}
T {D0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D1 dir=in}
L 4 -100 0 -80 0 {}
T {D1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D2 dir=in}
L 4 -100 20 -80 20 {}
T {D2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D3 dir=in}
L 4 -100 40 -80 40 {}
T {D3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D4 dir=in}
L 4 -100 60 -80 60 {}
T {D4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D5 dir=in}
L 4 -100 80 -80 80 {}
T {D5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D6 dir=in}
L 4 -100 100 -80 100 {}
T {D6} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D7 dir=in}
L 4 -100 120 -80 120 {}
T {D7} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DB0 dir=in}
L 4 -100 140 -80 140 {}
T {DB0} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DB1 dir=in}
L 4 -100 160 -80 160 {}
T {DB1} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=DB2 dir=in}
L 4 -100 180 -80 180 {}
T {DB2} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DB3 dir=in}
L 4 -100 200 -80 200 {}
T {DB3} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=DB4 dir=in}
L 4 -100 220 -80 220 {}
T {DB4} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=DB5 dir=in}
L 4 -100 240 -80 240 {}
T {DB5} -75 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=DB6 dir=in}
L 4 -100 260 -80 260 {}
T {DB6} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=DB7 dir=in}
L 4 -100 280 -80 280 {}
T {DB7} -75 274 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=CHANGEB dir=out}
L 4 80 -20 100 -20 {}
T {CHANGEB} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=AVDD dir=inout}
L 4 80 0 100 0 {}
T {AVDD} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
T {@symname} -75 -60 0 0 0.2 0.2 {}
T {@name} -75 305 0 0 0.2 0.2 {}
