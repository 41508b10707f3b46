pulvid static linearity

.include ../spice/pulvid_path.spice

* supply
VAVDD avdd 0 {vdd}

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* row and column selects at AVDD level through 1.2 kohm, as the decoder drives them
* The decoder's own 256 patterns are checked by the decode bench, and a DC sweep through it
* needs gmin stepping at many codes.
VCODE code 0 0
* select lines swept through every code, typed out by benches/code_sweep.py
BROW0 row0_src 0 V = {vdd} * pwl(v(code), 0, 1, 15.5, 1, 16, 0, 255, 0)
BROWB0 rowb0_src 0 V = {vdd} - v(row0_src)
BROW1 row1_src 0 V = {vdd} * pwl(v(code), 0, 0, 15, 0, 15.5, 1, 31.5, 1, 32, 0, 255, 0)
BROWB1 rowb1_src 0 V = {vdd} - v(row1_src)
BROW2 row2_src 0 V = {vdd} * pwl(v(code), 0, 0, 31, 0, 31.5, 1, 47.5, 1, 48, 0, 255, 0)
BROWB2 rowb2_src 0 V = {vdd} - v(row2_src)
BROW3 row3_src 0 V = {vdd} * pwl(v(code), 0, 0, 47, 0, 47.5, 1, 63.5, 1, 64, 0, 255, 0)
BROWB3 rowb3_src 0 V = {vdd} - v(row3_src)
BROW4 row4_src 0 V = {vdd} * pwl(v(code), 0, 0, 63, 0, 63.5, 1, 79.5, 1, 80, 0, 255, 0)
BROWB4 rowb4_src 0 V = {vdd} - v(row4_src)
BROW5 row5_src 0 V = {vdd} * pwl(v(code), 0, 0, 79, 0, 79.5, 1, 95.5, 1, 96, 0, 255, 0)
BROWB5 rowb5_src 0 V = {vdd} - v(row5_src)
BROW6 row6_src 0 V = {vdd} * pwl(v(code), 0, 0, 95, 0, 95.5, 1, 111.5, 1, 112, 0, 255, 0)
BROWB6 rowb6_src 0 V = {vdd} - v(row6_src)
BROW7 row7_src 0 V = {vdd} * pwl(v(code), 0, 0, 111, 0, 111.5, 1, 127.5, 1, 128, 0, 255, 0)
BROWB7 rowb7_src 0 V = {vdd} - v(row7_src)
BROW8 row8_src 0 V = {vdd} * pwl(v(code), 0, 0, 127, 0, 127.5, 1, 143.5, 1, 144, 0, 255, 0)
BROWB8 rowb8_src 0 V = {vdd} - v(row8_src)
BROW9 row9_src 0 V = {vdd} * pwl(v(code), 0, 0, 143, 0, 143.5, 1, 159.5, 1, 160, 0, 255, 0)
BROWB9 rowb9_src 0 V = {vdd} - v(row9_src)
BROW10 row10_src 0 V = {vdd} * pwl(v(code), 0, 0, 159, 0, 159.5, 1, 175.5, 1, 176, 0, 255, 0)
BROWB10 rowb10_src 0 V = {vdd} - v(row10_src)
BROW11 row11_src 0 V = {vdd} * pwl(v(code), 0, 0, 175, 0, 175.5, 1, 191.5, 1, 192, 0, 255, 0)
BROWB11 rowb11_src 0 V = {vdd} - v(row11_src)
BROW12 row12_src 0 V = {vdd} * pwl(v(code), 0, 0, 191, 0, 191.5, 1, 207.5, 1, 208, 0, 255, 0)
BROWB12 rowb12_src 0 V = {vdd} - v(row12_src)
BROW13 row13_src 0 V = {vdd} * pwl(v(code), 0, 0, 207, 0, 207.5, 1, 223.5, 1, 224, 0, 255, 0)
BROWB13 rowb13_src 0 V = {vdd} - v(row13_src)
BROW14 row14_src 0 V = {vdd} * pwl(v(code), 0, 0, 223, 0, 223.5, 1, 239.5, 1, 240, 0, 255, 0)
BROWB14 rowb14_src 0 V = {vdd} - v(row14_src)
BROW15 row15_src 0 V = {vdd} * pwl(v(code), 0, 0, 239, 0, 239.5, 1, 255, 1)
BROWB15 rowb15_src 0 V = {vdd} - v(row15_src)
BCOL0 col0_src 0 V = {vdd} * pwl(v(code), 0, 1, 0.5, 1, 1, 0, 30, 0, 30.5, 1, 32.5, 1, 33, 0, 62, 0, 62.5, 1, 64.5, 1, 65, 0, 94, 0, 94.5, 1, 96.5, 1, 97, 0, 126, 0, 126.5, 1, 128.5, 1, 129, 0, 158, 0, 158.5, 1, 160.5, 1, 161, 0, 190, 0, 190.5, 1, 192.5, 1, 193, 0, 222, 0, 222.5, 1, 224.5, 1, 225, 0, 254, 0, 254.5, 1, 255, 1)
BCOLB0 colb0_src 0 V = {vdd} - v(col0_src)
BCOL1 col1_src 0 V = {vdd} * pwl(v(code), 0, 0, 0.5, 1, 1.5, 1, 2, 0, 29, 0, 29.5, 1, 30.5, 1, 31, 0, 32, 0, 32.5, 1, 33.5, 1, 34, 0, 61, 0, 61.5, 1, 62.5, 1, 63, 0, 64, 0, 64.5, 1, 65.5, 1, 66, 0, 93, 0, 93.5, 1, 94.5, 1, 95, 0, 96, 0, 96.5, 1, 97.5, 1, 98, 0, 125, 0, 125.5, 1, 126.5, 1, 127, 0, 128, 0, 128.5, 1, 129.5, 1, 130, 0, 157, 0, 157.5, 1, 158.5, 1, 159, 0, 160, 0, 160.5, 1, 161.5, 1, 162, 0, 189, 0, 189.5, 1, 190.5, 1, 191, 0, 192, 0, 192.5, 1, 193.5, 1, 194, 0, 221, 0, 221.5, 1, 222.5, 1, 223, 0, 224, 0, 224.5, 1, 225.5, 1, 226, 0, 253, 0, 253.5, 1, 254.5, 1, 255, 0)
BCOLB1 colb1_src 0 V = {vdd} - v(col1_src)
BCOL2 col2_src 0 V = {vdd} * pwl(v(code), 0, 0, 1, 0, 1.5, 1, 2.5, 1, 3, 0, 28, 0, 28.5, 1, 29.5, 1, 30, 0, 33, 0, 33.5, 1, 34.5, 1, 35, 0, 60, 0, 60.5, 1, 61.5, 1, 62, 0, 65, 0, 65.5, 1, 66.5, 1, 67, 0, 92, 0, 92.5, 1, 93.5, 1, 94, 0, 97, 0, 97.5, 1, 98.5, 1, 99, 0, 124, 0, 124.5, 1, 125.5, 1, 126, 0, 129, 0, 129.5, 1, 130.5, 1, 131, 0, 156, 0, 156.5, 1, 157.5, 1, 158, 0, 161, 0, 161.5, 1, 162.5, 1, 163, 0, 188, 0, 188.5, 1, 189.5, 1, 190, 0, 193, 0, 193.5, 1, 194.5, 1, 195, 0, 220, 0, 220.5, 1, 221.5, 1, 222, 0, 225, 0, 225.5, 1, 226.5, 1, 227, 0, 252, 0, 252.5, 1, 253.5, 1, 254, 0, 255, 0)
BCOLB2 colb2_src 0 V = {vdd} - v(col2_src)
BCOL3 col3_src 0 V = {vdd} * pwl(v(code), 0, 0, 2, 0, 2.5, 1, 3.5, 1, 4, 0, 27, 0, 27.5, 1, 28.5, 1, 29, 0, 34, 0, 34.5, 1, 35.5, 1, 36, 0, 59, 0, 59.5, 1, 60.5, 1, 61, 0, 66, 0, 66.5, 1, 67.5, 1, 68, 0, 91, 0, 91.5, 1, 92.5, 1, 93, 0, 98, 0, 98.5, 1, 99.5, 1, 100, 0, 123, 0, 123.5, 1, 124.5, 1, 125, 0, 130, 0, 130.5, 1, 131.5, 1, 132, 0, 155, 0, 155.5, 1, 156.5, 1, 157, 0, 162, 0, 162.5, 1, 163.5, 1, 164, 0, 187, 0, 187.5, 1, 188.5, 1, 189, 0, 194, 0, 194.5, 1, 195.5, 1, 196, 0, 219, 0, 219.5, 1, 220.5, 1, 221, 0, 226, 0, 226.5, 1, 227.5, 1, 228, 0, 251, 0, 251.5, 1, 252.5, 1, 253, 0, 255, 0)
BCOLB3 colb3_src 0 V = {vdd} - v(col3_src)
BCOL4 col4_src 0 V = {vdd} * pwl(v(code), 0, 0, 3, 0, 3.5, 1, 4.5, 1, 5, 0, 26, 0, 26.5, 1, 27.5, 1, 28, 0, 35, 0, 35.5, 1, 36.5, 1, 37, 0, 58, 0, 58.5, 1, 59.5, 1, 60, 0, 67, 0, 67.5, 1, 68.5, 1, 69, 0, 90, 0, 90.5, 1, 91.5, 1, 92, 0, 99, 0, 99.5, 1, 100.5, 1, 101, 0, 122, 0, 122.5, 1, 123.5, 1, 124, 0, 131, 0, 131.5, 1, 132.5, 1, 133, 0, 154, 0, 154.5, 1, 155.5, 1, 156, 0, 163, 0, 163.5, 1, 164.5, 1, 165, 0, 186, 0, 186.5, 1, 187.5, 1, 188, 0, 195, 0, 195.5, 1, 196.5, 1, 197, 0, 218, 0, 218.5, 1, 219.5, 1, 220, 0, 227, 0, 227.5, 1, 228.5, 1, 229, 0, 250, 0, 250.5, 1, 251.5, 1, 252, 0, 255, 0)
BCOLB4 colb4_src 0 V = {vdd} - v(col4_src)
BCOL5 col5_src 0 V = {vdd} * pwl(v(code), 0, 0, 4, 0, 4.5, 1, 5.5, 1, 6, 0, 25, 0, 25.5, 1, 26.5, 1, 27, 0, 36, 0, 36.5, 1, 37.5, 1, 38, 0, 57, 0, 57.5, 1, 58.5, 1, 59, 0, 68, 0, 68.5, 1, 69.5, 1, 70, 0, 89, 0, 89.5, 1, 90.5, 1, 91, 0, 100, 0, 100.5, 1, 101.5, 1, 102, 0, 121, 0, 121.5, 1, 122.5, 1, 123, 0, 132, 0, 132.5, 1, 133.5, 1, 134, 0, 153, 0, 153.5, 1, 154.5, 1, 155, 0, 164, 0, 164.5, 1, 165.5, 1, 166, 0, 185, 0, 185.5, 1, 186.5, 1, 187, 0, 196, 0, 196.5, 1, 197.5, 1, 198, 0, 217, 0, 217.5, 1, 218.5, 1, 219, 0, 228, 0, 228.5, 1, 229.5, 1, 230, 0, 249, 0, 249.5, 1, 250.5, 1, 251, 0, 255, 0)
BCOLB5 colb5_src 0 V = {vdd} - v(col5_src)
BCOL6 col6_src 0 V = {vdd} * pwl(v(code), 0, 0, 5, 0, 5.5, 1, 6.5, 1, 7, 0, 24, 0, 24.5, 1, 25.5, 1, 26, 0, 37, 0, 37.5, 1, 38.5, 1, 39, 0, 56, 0, 56.5, 1, 57.5, 1, 58, 0, 69, 0, 69.5, 1, 70.5, 1, 71, 0, 88, 0, 88.5, 1, 89.5, 1, 90, 0, 101, 0, 101.5, 1, 102.5, 1, 103, 0, 120, 0, 120.5, 1, 121.5, 1, 122, 0, 133, 0, 133.5, 1, 134.5, 1, 135, 0, 152, 0, 152.5, 1, 153.5, 1, 154, 0, 165, 0, 165.5, 1, 166.5, 1, 167, 0, 184, 0, 184.5, 1, 185.5, 1, 186, 0, 197, 0, 197.5, 1, 198.5, 1, 199, 0, 216, 0, 216.5, 1, 217.5, 1, 218, 0, 229, 0, 229.5, 1, 230.5, 1, 231, 0, 248, 0, 248.5, 1, 249.5, 1, 250, 0, 255, 0)
BCOLB6 colb6_src 0 V = {vdd} - v(col6_src)
BCOL7 col7_src 0 V = {vdd} * pwl(v(code), 0, 0, 6, 0, 6.5, 1, 7.5, 1, 8, 0, 23, 0, 23.5, 1, 24.5, 1, 25, 0, 38, 0, 38.5, 1, 39.5, 1, 40, 0, 55, 0, 55.5, 1, 56.5, 1, 57, 0, 70, 0, 70.5, 1, 71.5, 1, 72, 0, 87, 0, 87.5, 1, 88.5, 1, 89, 0, 102, 0, 102.5, 1, 103.5, 1, 104, 0, 119, 0, 119.5, 1, 120.5, 1, 121, 0, 134, 0, 134.5, 1, 135.5, 1, 136, 0, 151, 0, 151.5, 1, 152.5, 1, 153, 0, 166, 0, 166.5, 1, 167.5, 1, 168, 0, 183, 0, 183.5, 1, 184.5, 1, 185, 0, 198, 0, 198.5, 1, 199.5, 1, 200, 0, 215, 0, 215.5, 1, 216.5, 1, 217, 0, 230, 0, 230.5, 1, 231.5, 1, 232, 0, 247, 0, 247.5, 1, 248.5, 1, 249, 0, 255, 0)
BCOLB7 colb7_src 0 V = {vdd} - v(col7_src)
BCOL8 col8_src 0 V = {vdd} * pwl(v(code), 0, 0, 7, 0, 7.5, 1, 8.5, 1, 9, 0, 22, 0, 22.5, 1, 23.5, 1, 24, 0, 39, 0, 39.5, 1, 40.5, 1, 41, 0, 54, 0, 54.5, 1, 55.5, 1, 56, 0, 71, 0, 71.5, 1, 72.5, 1, 73, 0, 86, 0, 86.5, 1, 87.5, 1, 88, 0, 103, 0, 103.5, 1, 104.5, 1, 105, 0, 118, 0, 118.5, 1, 119.5, 1, 120, 0, 135, 0, 135.5, 1, 136.5, 1, 137, 0, 150, 0, 150.5, 1, 151.5, 1, 152, 0, 167, 0, 167.5, 1, 168.5, 1, 169, 0, 182, 0, 182.5, 1, 183.5, 1, 184, 0, 199, 0, 199.5, 1, 200.5, 1, 201, 0, 214, 0, 214.5, 1, 215.5, 1, 216, 0, 231, 0, 231.5, 1, 232.5, 1, 233, 0, 246, 0, 246.5, 1, 247.5, 1, 248, 0, 255, 0)
BCOLB8 colb8_src 0 V = {vdd} - v(col8_src)
BCOL9 col9_src 0 V = {vdd} * pwl(v(code), 0, 0, 8, 0, 8.5, 1, 9.5, 1, 10, 0, 21, 0, 21.5, 1, 22.5, 1, 23, 0, 40, 0, 40.5, 1, 41.5, 1, 42, 0, 53, 0, 53.5, 1, 54.5, 1, 55, 0, 72, 0, 72.5, 1, 73.5, 1, 74, 0, 85, 0, 85.5, 1, 86.5, 1, 87, 0, 104, 0, 104.5, 1, 105.5, 1, 106, 0, 117, 0, 117.5, 1, 118.5, 1, 119, 0, 136, 0, 136.5, 1, 137.5, 1, 138, 0, 149, 0, 149.5, 1, 150.5, 1, 151, 0, 168, 0, 168.5, 1, 169.5, 1, 170, 0, 181, 0, 181.5, 1, 182.5, 1, 183, 0, 200, 0, 200.5, 1, 201.5, 1, 202, 0, 213, 0, 213.5, 1, 214.5, 1, 215, 0, 232, 0, 232.5, 1, 233.5, 1, 234, 0, 245, 0, 245.5, 1, 246.5, 1, 247, 0, 255, 0)
BCOLB9 colb9_src 0 V = {vdd} - v(col9_src)
BCOL10 col10_src 0 V = {vdd} * pwl(v(code), 0, 0, 9, 0, 9.5, 1, 10.5, 1, 11, 0, 20, 0, 20.5, 1, 21.5, 1, 22, 0, 41, 0, 41.5, 1, 42.5, 1, 43, 0, 52, 0, 52.5, 1, 53.5, 1, 54, 0, 73, 0, 73.5, 1, 74.5, 1, 75, 0, 84, 0, 84.5, 1, 85.5, 1, 86, 0, 105, 0, 105.5, 1, 106.5, 1, 107, 0, 116, 0, 116.5, 1, 117.5, 1, 118, 0, 137, 0, 137.5, 1, 138.5, 1, 139, 0, 148, 0, 148.5, 1, 149.5, 1, 150, 0, 169, 0, 169.5, 1, 170.5, 1, 171, 0, 180, 0, 180.5, 1, 181.5, 1, 182, 0, 201, 0, 201.5, 1, 202.5, 1, 203, 0, 212, 0, 212.5, 1, 213.5, 1, 214, 0, 233, 0, 233.5, 1, 234.5, 1, 235, 0, 244, 0, 244.5, 1, 245.5, 1, 246, 0, 255, 0)
BCOLB10 colb10_src 0 V = {vdd} - v(col10_src)
BCOL11 col11_src 0 V = {vdd} * pwl(v(code), 0, 0, 10, 0, 10.5, 1, 11.5, 1, 12, 0, 19, 0, 19.5, 1, 20.5, 1, 21, 0, 42, 0, 42.5, 1, 43.5, 1, 44, 0, 51, 0, 51.5, 1, 52.5, 1, 53, 0, 74, 0, 74.5, 1, 75.5, 1, 76, 0, 83, 0, 83.5, 1, 84.5, 1, 85, 0, 106, 0, 106.5, 1, 107.5, 1, 108, 0, 115, 0, 115.5, 1, 116.5, 1, 117, 0, 138, 0, 138.5, 1, 139.5, 1, 140, 0, 147, 0, 147.5, 1, 148.5, 1, 149, 0, 170, 0, 170.5, 1, 171.5, 1, 172, 0, 179, 0, 179.5, 1, 180.5, 1, 181, 0, 202, 0, 202.5, 1, 203.5, 1, 204, 0, 211, 0, 211.5, 1, 212.5, 1, 213, 0, 234, 0, 234.5, 1, 235.5, 1, 236, 0, 243, 0, 243.5, 1, 244.5, 1, 245, 0, 255, 0)
BCOLB11 colb11_src 0 V = {vdd} - v(col11_src)
BCOL12 col12_src 0 V = {vdd} * pwl(v(code), 0, 0, 11, 0, 11.5, 1, 12.5, 1, 13, 0, 18, 0, 18.5, 1, 19.5, 1, 20, 0, 43, 0, 43.5, 1, 44.5, 1, 45, 0, 50, 0, 50.5, 1, 51.5, 1, 52, 0, 75, 0, 75.5, 1, 76.5, 1, 77, 0, 82, 0, 82.5, 1, 83.5, 1, 84, 0, 107, 0, 107.5, 1, 108.5, 1, 109, 0, 114, 0, 114.5, 1, 115.5, 1, 116, 0, 139, 0, 139.5, 1, 140.5, 1, 141, 0, 146, 0, 146.5, 1, 147.5, 1, 148, 0, 171, 0, 171.5, 1, 172.5, 1, 173, 0, 178, 0, 178.5, 1, 179.5, 1, 180, 0, 203, 0, 203.5, 1, 204.5, 1, 205, 0, 210, 0, 210.5, 1, 211.5, 1, 212, 0, 235, 0, 235.5, 1, 236.5, 1, 237, 0, 242, 0, 242.5, 1, 243.5, 1, 244, 0, 255, 0)
BCOLB12 colb12_src 0 V = {vdd} - v(col12_src)
BCOL13 col13_src 0 V = {vdd} * pwl(v(code), 0, 0, 12, 0, 12.5, 1, 13.5, 1, 14, 0, 17, 0, 17.5, 1, 18.5, 1, 19, 0, 44, 0, 44.5, 1, 45.5, 1, 46, 0, 49, 0, 49.5, 1, 50.5, 1, 51, 0, 76, 0, 76.5, 1, 77.5, 1, 78, 0, 81, 0, 81.5, 1, 82.5, 1, 83, 0, 108, 0, 108.5, 1, 109.5, 1, 110, 0, 113, 0, 113.5, 1, 114.5, 1, 115, 0, 140, 0, 140.5, 1, 141.5, 1, 142, 0, 145, 0, 145.5, 1, 146.5, 1, 147, 0, 172, 0, 172.5, 1, 173.5, 1, 174, 0, 177, 0, 177.5, 1, 178.5, 1, 179, 0, 204, 0, 204.5, 1, 205.5, 1, 206, 0, 209, 0, 209.5, 1, 210.5, 1, 211, 0, 236, 0, 236.5, 1, 237.5, 1, 238, 0, 241, 0, 241.5, 1, 242.5, 1, 243, 0, 255, 0)
BCOLB13 colb13_src 0 V = {vdd} - v(col13_src)
BCOL14 col14_src 0 V = {vdd} * pwl(v(code), 0, 0, 13, 0, 13.5, 1, 14.5, 1, 15, 0, 16, 0, 16.5, 1, 17.5, 1, 18, 0, 45, 0, 45.5, 1, 46.5, 1, 47, 0, 48, 0, 48.5, 1, 49.5, 1, 50, 0, 77, 0, 77.5, 1, 78.5, 1, 79, 0, 80, 0, 80.5, 1, 81.5, 1, 82, 0, 109, 0, 109.5, 1, 110.5, 1, 111, 0, 112, 0, 112.5, 1, 113.5, 1, 114, 0, 141, 0, 141.5, 1, 142.5, 1, 143, 0, 144, 0, 144.5, 1, 145.5, 1, 146, 0, 173, 0, 173.5, 1, 174.5, 1, 175, 0, 176, 0, 176.5, 1, 177.5, 1, 178, 0, 205, 0, 205.5, 1, 206.5, 1, 207, 0, 208, 0, 208.5, 1, 209.5, 1, 210, 0, 237, 0, 237.5, 1, 238.5, 1, 239, 0, 240, 0, 240.5, 1, 241.5, 1, 242, 0, 255, 0)
BCOLB14 colb14_src 0 V = {vdd} - v(col14_src)
BCOL15 col15_src 0 V = {vdd} * pwl(v(code), 0, 0, 14, 0, 14.5, 1, 16.5, 1, 17, 0, 46, 0, 46.5, 1, 48.5, 1, 49, 0, 78, 0, 78.5, 1, 80.5, 1, 81, 0, 110, 0, 110.5, 1, 112.5, 1, 113, 0, 142, 0, 142.5, 1, 144.5, 1, 145, 0, 174, 0, 174.5, 1, 176.5, 1, 177, 0, 206, 0, 206.5, 1, 208.5, 1, 209, 0, 238, 0, 238.5, 1, 240.5, 1, 241, 0, 255, 0)
BCOLB15 colb15_src 0 V = {vdd} - v(col15_src)
XRROW0 row0_src row0 0 rppd w=0.5u l=2u b=0 m=1
XRROWB0 rowb0_src rowb0 0 rppd w=0.5u l=2u b=0 m=1
XRROW1 row1_src row1 0 rppd w=0.5u l=2u b=0 m=1
XRROWB1 rowb1_src rowb1 0 rppd w=0.5u l=2u b=0 m=1
XRROW2 row2_src row2 0 rppd w=0.5u l=2u b=0 m=1
XRROWB2 rowb2_src rowb2 0 rppd w=0.5u l=2u b=0 m=1
XRROW3 row3_src row3 0 rppd w=0.5u l=2u b=0 m=1
XRROWB3 rowb3_src rowb3 0 rppd w=0.5u l=2u b=0 m=1
XRROW4 row4_src row4 0 rppd w=0.5u l=2u b=0 m=1
XRROWB4 rowb4_src rowb4 0 rppd w=0.5u l=2u b=0 m=1
XRROW5 row5_src row5 0 rppd w=0.5u l=2u b=0 m=1
XRROWB5 rowb5_src rowb5 0 rppd w=0.5u l=2u b=0 m=1
XRROW6 row6_src row6 0 rppd w=0.5u l=2u b=0 m=1
XRROWB6 rowb6_src rowb6 0 rppd w=0.5u l=2u b=0 m=1
XRROW7 row7_src row7 0 rppd w=0.5u l=2u b=0 m=1
XRROWB7 rowb7_src rowb7 0 rppd w=0.5u l=2u b=0 m=1
XRROW8 row8_src row8 0 rppd w=0.5u l=2u b=0 m=1
XRROWB8 rowb8_src rowb8 0 rppd w=0.5u l=2u b=0 m=1
XRROW9 row9_src row9 0 rppd w=0.5u l=2u b=0 m=1
XRROWB9 rowb9_src rowb9 0 rppd w=0.5u l=2u b=0 m=1
XRROW10 row10_src row10 0 rppd w=0.5u l=2u b=0 m=1
XRROWB10 rowb10_src rowb10 0 rppd w=0.5u l=2u b=0 m=1
XRROW11 row11_src row11 0 rppd w=0.5u l=2u b=0 m=1
XRROWB11 rowb11_src rowb11 0 rppd w=0.5u l=2u b=0 m=1
XRROW12 row12_src row12 0 rppd w=0.5u l=2u b=0 m=1
XRROWB12 rowb12_src rowb12 0 rppd w=0.5u l=2u b=0 m=1
XRROW13 row13_src row13 0 rppd w=0.5u l=2u b=0 m=1
XRROWB13 rowb13_src rowb13 0 rppd w=0.5u l=2u b=0 m=1
XRROW14 row14_src row14 0 rppd w=0.5u l=2u b=0 m=1
XRROWB14 rowb14_src rowb14 0 rppd w=0.5u l=2u b=0 m=1
XRROW15 row15_src row15 0 rppd w=0.5u l=2u b=0 m=1
XRROWB15 rowb15_src rowb15 0 rppd w=0.5u l=2u b=0 m=1
XRCOL0 col0_src col0 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB0 colb0_src colb0 0 rppd w=0.5u l=2u b=0 m=1
XRCOL1 col1_src col1 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB1 colb1_src colb1 0 rppd w=0.5u l=2u b=0 m=1
XRCOL2 col2_src col2 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB2 colb2_src colb2 0 rppd w=0.5u l=2u b=0 m=1
XRCOL3 col3_src col3 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB3 colb3_src colb3 0 rppd w=0.5u l=2u b=0 m=1
XRCOL4 col4_src col4 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB4 colb4_src colb4 0 rppd w=0.5u l=2u b=0 m=1
XRCOL5 col5_src col5 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB5 colb5_src colb5 0 rppd w=0.5u l=2u b=0 m=1
XRCOL6 col6_src col6 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB6 colb6_src colb6 0 rppd w=0.5u l=2u b=0 m=1
XRCOL7 col7_src col7 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB7 colb7_src colb7 0 rppd w=0.5u l=2u b=0 m=1
XRCOL8 col8_src col8 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB8 colb8_src colb8 0 rppd w=0.5u l=2u b=0 m=1
XRCOL9 col9_src col9 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB9 colb9_src colb9 0 rppd w=0.5u l=2u b=0 m=1
XRCOL10 col10_src col10 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB10 colb10_src colb10 0 rppd w=0.5u l=2u b=0 m=1
XRCOL11 col11_src col11 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB11 colb11_src colb11 0 rppd w=0.5u l=2u b=0 m=1
XRCOL12 col12_src col12 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB12 colb12_src colb12 0 rppd w=0.5u l=2u b=0 m=1
XRCOL13 col13_src col13 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB13 colb13_src colb13 0 rppd w=0.5u l=2u b=0 m=1
XRCOL14 col14_src col14 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB14 colb14_src colb14 0 rppd w=0.5u l=2u b=0 m=1
XRCOL15 col15_src col15 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB15 colb15_src colb15 0 rppd w=0.5u l=2u b=0 m=1

* powered up, output switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSW sw_src 0 {vdd}
VSWB swb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1
XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB swb_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8 colb9 colb10 colb11 colb12 colb13 colb14 colb15
+ en enb sw swb vout bgood pulvid_path

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping at the first point
* A tighter tolerance than the other benches: at 1e-4 some taps settle 0.2 mV off, 0.05 LSB of DNL.
.options klu itl1=500 srcsteps=100 reltol=1e-6

.control
* every code in turn, read at TAP and at VOUT
set wr_singlescale
set wr_vecnames
dc VCODE 0 255 0.5
let vtap = v(xdut.tap)
let vout = v(vout)
wrdata linearity.txt vtap vout
.endc
.end
