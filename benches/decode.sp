decoder outputs at every code, DC

.include ../spice/pulvid_decode.spice

* supply
VAVDD avdd 0 {vdd}

* sweep node, one volt a code
VCODE code 0 0

* code bits at whole sweep values, typed out by benches/decode_check.py sweep
BD0 d0_src 0 V = {vdd} * pwl(v(code), 0, 0, 1, 1, 2, 0, 3, 1, 4, 0, 5, 1, 6, 0, 7, 1, 8, 0, 9, 1, 10, 0, 11, 1, 12, 0, 13, 1, 14, 0, 15, 1,
+ 16, 0, 17, 1, 18, 0, 19, 1, 20, 0, 21, 1, 22, 0, 23, 1, 24, 0, 25, 1, 26, 0, 27, 1, 28, 0, 29, 1, 30, 0, 31, 1,
+ 32, 0, 33, 1, 34, 0, 35, 1, 36, 0, 37, 1, 38, 0, 39, 1, 40, 0, 41, 1, 42, 0, 43, 1, 44, 0, 45, 1, 46, 0, 47, 1,
+ 48, 0, 49, 1, 50, 0, 51, 1, 52, 0, 53, 1, 54, 0, 55, 1, 56, 0, 57, 1, 58, 0, 59, 1, 60, 0, 61, 1, 62, 0, 63, 1,
+ 64, 0, 65, 1, 66, 0, 67, 1, 68, 0, 69, 1, 70, 0, 71, 1, 72, 0, 73, 1, 74, 0, 75, 1, 76, 0, 77, 1, 78, 0, 79, 1,
+ 80, 0, 81, 1, 82, 0, 83, 1, 84, 0, 85, 1, 86, 0, 87, 1, 88, 0, 89, 1, 90, 0, 91, 1, 92, 0, 93, 1, 94, 0, 95, 1,
+ 96, 0, 97, 1, 98, 0, 99, 1, 100, 0, 101, 1, 102, 0, 103, 1, 104, 0, 105, 1, 106, 0, 107, 1, 108, 0, 109, 1, 110, 0, 111, 1,
+ 112, 0, 113, 1, 114, 0, 115, 1, 116, 0, 117, 1, 118, 0, 119, 1, 120, 0, 121, 1, 122, 0, 123, 1, 124, 0, 125, 1, 126, 0, 127, 1,
+ 128, 0, 129, 1, 130, 0, 131, 1, 132, 0, 133, 1, 134, 0, 135, 1, 136, 0, 137, 1, 138, 0, 139, 1, 140, 0, 141, 1, 142, 0, 143, 1,
+ 144, 0, 145, 1, 146, 0, 147, 1, 148, 0, 149, 1, 150, 0, 151, 1, 152, 0, 153, 1, 154, 0, 155, 1, 156, 0, 157, 1, 158, 0, 159, 1,
+ 160, 0, 161, 1, 162, 0, 163, 1, 164, 0, 165, 1, 166, 0, 167, 1, 168, 0, 169, 1, 170, 0, 171, 1, 172, 0, 173, 1, 174, 0, 175, 1,
+ 176, 0, 177, 1, 178, 0, 179, 1, 180, 0, 181, 1, 182, 0, 183, 1, 184, 0, 185, 1, 186, 0, 187, 1, 188, 0, 189, 1, 190, 0, 191, 1,
+ 192, 0, 193, 1, 194, 0, 195, 1, 196, 0, 197, 1, 198, 0, 199, 1, 200, 0, 201, 1, 202, 0, 203, 1, 204, 0, 205, 1, 206, 0, 207, 1,
+ 208, 0, 209, 1, 210, 0, 211, 1, 212, 0, 213, 1, 214, 0, 215, 1, 216, 0, 217, 1, 218, 0, 219, 1, 220, 0, 221, 1, 222, 0, 223, 1,
+ 224, 0, 225, 1, 226, 0, 227, 1, 228, 0, 229, 1, 230, 0, 231, 1, 232, 0, 233, 1, 234, 0, 235, 1, 236, 0, 237, 1, 238, 0, 239, 1,
+ 240, 0, 241, 1, 242, 0, 243, 1, 244, 0, 245, 1, 246, 0, 247, 1, 248, 0, 249, 1, 250, 0, 251, 1, 252, 0, 253, 1, 254, 0, 255, 1)
BDB0 db0_src 0 V = {vdd} - v(d0_src)
BD1 d1_src 0 V = {vdd} * pwl(v(code), 0, 0, 1, 0, 2, 1, 3, 1, 4, 0, 5, 0, 6, 1, 7, 1, 8, 0, 9, 0, 10, 1, 11, 1, 12, 0, 13, 0, 14, 1, 15, 1,
+ 16, 0, 17, 0, 18, 1, 19, 1, 20, 0, 21, 0, 22, 1, 23, 1, 24, 0, 25, 0, 26, 1, 27, 1, 28, 0, 29, 0, 30, 1, 31, 1,
+ 32, 0, 33, 0, 34, 1, 35, 1, 36, 0, 37, 0, 38, 1, 39, 1, 40, 0, 41, 0, 42, 1, 43, 1, 44, 0, 45, 0, 46, 1, 47, 1,
+ 48, 0, 49, 0, 50, 1, 51, 1, 52, 0, 53, 0, 54, 1, 55, 1, 56, 0, 57, 0, 58, 1, 59, 1, 60, 0, 61, 0, 62, 1, 63, 1,
+ 64, 0, 65, 0, 66, 1, 67, 1, 68, 0, 69, 0, 70, 1, 71, 1, 72, 0, 73, 0, 74, 1, 75, 1, 76, 0, 77, 0, 78, 1, 79, 1,
+ 80, 0, 81, 0, 82, 1, 83, 1, 84, 0, 85, 0, 86, 1, 87, 1, 88, 0, 89, 0, 90, 1, 91, 1, 92, 0, 93, 0, 94, 1, 95, 1,
+ 96, 0, 97, 0, 98, 1, 99, 1, 100, 0, 101, 0, 102, 1, 103, 1, 104, 0, 105, 0, 106, 1, 107, 1, 108, 0, 109, 0, 110, 1, 111, 1,
+ 112, 0, 113, 0, 114, 1, 115, 1, 116, 0, 117, 0, 118, 1, 119, 1, 120, 0, 121, 0, 122, 1, 123, 1, 124, 0, 125, 0, 126, 1, 127, 1,
+ 128, 0, 129, 0, 130, 1, 131, 1, 132, 0, 133, 0, 134, 1, 135, 1, 136, 0, 137, 0, 138, 1, 139, 1, 140, 0, 141, 0, 142, 1, 143, 1,
+ 144, 0, 145, 0, 146, 1, 147, 1, 148, 0, 149, 0, 150, 1, 151, 1, 152, 0, 153, 0, 154, 1, 155, 1, 156, 0, 157, 0, 158, 1, 159, 1,
+ 160, 0, 161, 0, 162, 1, 163, 1, 164, 0, 165, 0, 166, 1, 167, 1, 168, 0, 169, 0, 170, 1, 171, 1, 172, 0, 173, 0, 174, 1, 175, 1,
+ 176, 0, 177, 0, 178, 1, 179, 1, 180, 0, 181, 0, 182, 1, 183, 1, 184, 0, 185, 0, 186, 1, 187, 1, 188, 0, 189, 0, 190, 1, 191, 1,
+ 192, 0, 193, 0, 194, 1, 195, 1, 196, 0, 197, 0, 198, 1, 199, 1, 200, 0, 201, 0, 202, 1, 203, 1, 204, 0, 205, 0, 206, 1, 207, 1,
+ 208, 0, 209, 0, 210, 1, 211, 1, 212, 0, 213, 0, 214, 1, 215, 1, 216, 0, 217, 0, 218, 1, 219, 1, 220, 0, 221, 0, 222, 1, 223, 1,
+ 224, 0, 225, 0, 226, 1, 227, 1, 228, 0, 229, 0, 230, 1, 231, 1, 232, 0, 233, 0, 234, 1, 235, 1, 236, 0, 237, 0, 238, 1, 239, 1,
+ 240, 0, 241, 0, 242, 1, 243, 1, 244, 0, 245, 0, 246, 1, 247, 1, 248, 0, 249, 0, 250, 1, 251, 1, 252, 0, 253, 0, 254, 1, 255, 1)
BDB1 db1_src 0 V = {vdd} - v(d1_src)
BD2 d2_src 0 V = {vdd} * pwl(v(code), 0, 0, 3, 0, 4, 1, 7, 1, 8, 0, 11, 0, 12, 1, 15, 1, 16, 0, 19, 0, 20, 1, 23, 1, 24, 0, 27, 0, 28, 1, 31, 1,
+ 32, 0, 35, 0, 36, 1, 39, 1, 40, 0, 43, 0, 44, 1, 47, 1, 48, 0, 51, 0, 52, 1, 55, 1, 56, 0, 59, 0, 60, 1, 63, 1,
+ 64, 0, 67, 0, 68, 1, 71, 1, 72, 0, 75, 0, 76, 1, 79, 1, 80, 0, 83, 0, 84, 1, 87, 1, 88, 0, 91, 0, 92, 1, 95, 1,
+ 96, 0, 99, 0, 100, 1, 103, 1, 104, 0, 107, 0, 108, 1, 111, 1, 112, 0, 115, 0, 116, 1, 119, 1, 120, 0, 123, 0, 124, 1, 127, 1,
+ 128, 0, 131, 0, 132, 1, 135, 1, 136, 0, 139, 0, 140, 1, 143, 1, 144, 0, 147, 0, 148, 1, 151, 1, 152, 0, 155, 0, 156, 1, 159, 1,
+ 160, 0, 163, 0, 164, 1, 167, 1, 168, 0, 171, 0, 172, 1, 175, 1, 176, 0, 179, 0, 180, 1, 183, 1, 184, 0, 187, 0, 188, 1, 191, 1,
+ 192, 0, 195, 0, 196, 1, 199, 1, 200, 0, 203, 0, 204, 1, 207, 1, 208, 0, 211, 0, 212, 1, 215, 1, 216, 0, 219, 0, 220, 1, 223, 1,
+ 224, 0, 227, 0, 228, 1, 231, 1, 232, 0, 235, 0, 236, 1, 239, 1, 240, 0, 243, 0, 244, 1, 247, 1, 248, 0, 251, 0, 252, 1, 255, 1)
BDB2 db2_src 0 V = {vdd} - v(d2_src)
BD3 d3_src 0 V = {vdd} * pwl(v(code), 0, 0, 7, 0, 8, 1, 15, 1, 16, 0, 23, 0, 24, 1, 31, 1, 32, 0, 39, 0, 40, 1, 47, 1, 48, 0, 55, 0, 56, 1, 63, 1,
+ 64, 0, 71, 0, 72, 1, 79, 1, 80, 0, 87, 0, 88, 1, 95, 1, 96, 0, 103, 0, 104, 1, 111, 1, 112, 0, 119, 0, 120, 1, 127, 1,
+ 128, 0, 135, 0, 136, 1, 143, 1, 144, 0, 151, 0, 152, 1, 159, 1, 160, 0, 167, 0, 168, 1, 175, 1, 176, 0, 183, 0, 184, 1, 191, 1,
+ 192, 0, 199, 0, 200, 1, 207, 1, 208, 0, 215, 0, 216, 1, 223, 1, 224, 0, 231, 0, 232, 1, 239, 1, 240, 0, 247, 0, 248, 1, 255, 1)
BDB3 db3_src 0 V = {vdd} - v(d3_src)
BD4 d4_src 0 V = {vdd} * pwl(v(code), 0, 0, 15, 0, 16, 1, 31, 1, 32, 0, 47, 0, 48, 1, 63, 1, 64, 0, 79, 0, 80, 1, 95, 1, 96, 0, 111, 0, 112, 1, 127, 1,
+ 128, 0, 143, 0, 144, 1, 159, 1, 160, 0, 175, 0, 176, 1, 191, 1, 192, 0, 207, 0, 208, 1, 223, 1, 224, 0, 239, 0, 240, 1, 255, 1)
BDB4 db4_src 0 V = {vdd} - v(d4_src)
BD5 d5_src 0 V = {vdd} * pwl(v(code), 0, 0, 31, 0, 32, 1, 63, 1, 64, 0, 95, 0, 96, 1, 127, 1, 128, 0, 159, 0, 160, 1, 191, 1, 192, 0, 223, 0, 224, 1, 255, 1)
BDB5 db5_src 0 V = {vdd} - v(d5_src)
BD6 d6_src 0 V = {vdd} * pwl(v(code), 0, 0, 63, 0, 64, 1, 127, 1, 128, 0, 191, 0, 192, 1, 255, 1)
BDB6 db6_src 0 V = {vdd} - v(d6_src)
BD7 d7_src 0 V = {vdd} * pwl(v(code), 0, 0, 127, 0, 128, 1, 255, 1)
BDB7 db7_src 0 V = {vdd} - v(d7_src)

* D and DB at AVDD level through 1.2 kohm, as the shifters drive them
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XRDB0 db0_src db0 0 rppd w=0.5u l=2u b=0 m=1
XRD1 d1_src d1 0 rppd w=0.5u l=2u b=0 m=1
XRDB1 db1_src db1 0 rppd w=0.5u l=2u b=0 m=1
XRD2 d2_src d2 0 rppd w=0.5u l=2u b=0 m=1
XRDB2 db2_src db2 0 rppd w=0.5u l=2u b=0 m=1
XRD3 d3_src d3 0 rppd w=0.5u l=2u b=0 m=1
XRDB3 db3_src db3 0 rppd w=0.5u l=2u b=0 m=1
XRD4 d4_src d4 0 rppd w=0.5u l=2u b=0 m=1
XRDB4 db4_src db4 0 rppd w=0.5u l=2u b=0 m=1
XRD5 d5_src d5 0 rppd w=0.5u l=2u b=0 m=1
XRDB5 db5_src db5 0 rppd w=0.5u l=2u b=0 m=1
XRD6 d6_src d6 0 rppd w=0.5u l=2u b=0 m=1
XRDB6 db6_src db6 0 rppd w=0.5u l=2u b=0 m=1
XRD7 d7_src d7 0 rppd w=0.5u l=2u b=0 m=1
XRDB7 db7_src db7 0 rppd w=0.5u l=2u b=0 m=1

* decoder
XDEC d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7
+ rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15 col0 col1 col2 col3 col4 col5 col6 col7 col8
+ col9 col10 col11 col12 col13 col14 col15 colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8
+ colb9 colb10 colb11 colb12 colb13 colb14 colb15 avdd 0 pulvid_decode

.options klu

.control
* every code in turn, a whole code a step
set wr_singlescale
set wr_vecnames
dc VCODE 0 255 1
wrdata decode.txt v(avdd) v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9)
+ v(row10) v(row11) v(row12) v(row13) v(row14) v(row15) v(rowb0) v(rowb1) v(rowb2) v(rowb3) v(rowb4) v(rowb5)
+ v(rowb6) v(rowb7) v(rowb8) v(rowb9) v(rowb10) v(rowb11) v(rowb12) v(rowb13) v(rowb14) v(rowb15) v(col0)
+ v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13)
+ v(col14) v(col15) v(colb0) v(colb1) v(colb2) v(colb3) v(colb4) v(colb5) v(colb6) v(colb7) v(colb8) v(colb9)
+ v(colb10) v(colb11) v(colb12) v(colb13) v(colb14) v(colb15)
.endc
.end
