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
* The decoder's own 256 patterns are checked by the decode bench at every corner, and the whole path
* from the code inputs by linearity_path at typical, because a DC sweep through the decoder takes
* 70 to 100 Newton iterations a code and falls back to gmin stepping at slow_cold.
VCODE code 0 0
* one-hot selects at AVDD level, typed out by benches/core_select.py
BROW0 row0_src 0 V = {vdd} * pwl(v(code), -1, 1, 15.6, 1, 15.8, 0, 256, 0)
BROW1 row1_src 0 V = {vdd} * pwl(v(code), -1, 0, 15.2, 0, 15.4, 1, 31.6, 1, 31.8, 0, 256, 0)
BROW2 row2_src 0 V = {vdd} * pwl(v(code), -1, 0, 31.2, 0, 31.4, 1, 47.6, 1, 47.8, 0, 256, 0)
BROW3 row3_src 0 V = {vdd} * pwl(v(code), -1, 0, 47.2, 0, 47.4, 1, 63.6, 1, 63.8, 0, 256, 0)
BROW4 row4_src 0 V = {vdd} * pwl(v(code), -1, 0, 63.2, 0, 63.4, 1, 79.6, 1, 79.8, 0, 256, 0)
BROW5 row5_src 0 V = {vdd} * pwl(v(code), -1, 0, 79.2, 0, 79.4, 1, 95.6, 1, 95.8, 0, 256, 0)
BROW6 row6_src 0 V = {vdd} * pwl(v(code), -1, 0, 95.2, 0, 95.4, 1, 111.6, 1, 111.8, 0, 256, 0)
BROW7 row7_src 0 V = {vdd} * pwl(v(code), -1, 0, 111.2, 0, 111.4, 1, 127.6, 1, 127.8, 0, 256, 0)
BROW8 row8_src 0 V = {vdd} * pwl(v(code), -1, 0, 127.2, 0, 127.4, 1, 143.6, 1, 143.8, 0, 256, 0)
BROW9 row9_src 0 V = {vdd} * pwl(v(code), -1, 0, 143.2, 0, 143.4, 1, 159.6, 1, 159.8, 0, 256, 0)
BROW10 row10_src 0 V = {vdd} * pwl(v(code), -1, 0, 159.2, 0, 159.4, 1, 175.6, 1, 175.8, 0, 256, 0)
BROW11 row11_src 0 V = {vdd} * pwl(v(code), -1, 0, 175.2, 0, 175.4, 1, 191.6, 1, 191.8, 0, 256, 0)
BROW12 row12_src 0 V = {vdd} * pwl(v(code), -1, 0, 191.2, 0, 191.4, 1, 207.6, 1, 207.8, 0, 256, 0)
BROW13 row13_src 0 V = {vdd} * pwl(v(code), -1, 0, 207.2, 0, 207.4, 1, 223.6, 1, 223.8, 0, 256, 0)
BROW14 row14_src 0 V = {vdd} * pwl(v(code), -1, 0, 223.2, 0, 223.4, 1, 239.6, 1, 239.8, 0, 256, 0)
BROW15 row15_src 0 V = {vdd} * pwl(v(code), -1, 0, 239.2, 0, 239.4, 1, 256, 1)
BCOL0 col0_src 0 V = {vdd} * pwl(v(code), -1, 1, 0.6, 1, 0.8, 0, 30.2, 0, 30.4, 1, 32.6, 1, 32.8, 0, 62.2, 0, 62.4, 1, 64.6, 1, 64.8, 0, 94.2, 0, 94.4, 1, 96.6, 1, 96.8, 0, 126.2, 0, 126.4, 1, 128.6, 1, 128.8, 0, 158.2, 0, 158.4, 1, 160.6, 1, 160.8, 0, 190.2, 0, 190.4, 1, 192.6, 1, 192.8, 0, 222.2, 0, 222.4, 1, 224.6, 1, 224.8, 0, 254.2, 0, 254.4, 1, 256, 1)
BCOL1 col1_src 0 V = {vdd} * pwl(v(code), -1, 0, 0.2, 0, 0.4, 1, 1.6, 1, 1.8, 0, 29.2, 0, 29.4, 1, 30.6, 1, 30.8, 0, 32.2, 0, 32.4, 1, 33.6, 1, 33.8, 0, 61.2, 0, 61.4, 1, 62.6, 1, 62.8, 0, 64.2, 0, 64.4, 1, 65.6, 1, 65.8, 0, 93.2, 0, 93.4, 1, 94.6, 1, 94.8, 0, 96.2, 0, 96.4, 1, 97.6, 1, 97.8, 0, 125.2, 0, 125.4, 1, 126.6, 1, 126.8, 0, 128.2, 0, 128.4, 1, 129.6, 1, 129.8, 0, 157.2, 0, 157.4, 1, 158.6, 1, 158.8, 0, 160.2, 0, 160.4, 1, 161.6, 1, 161.8, 0, 189.2, 0, 189.4, 1, 190.6, 1, 190.8, 0, 192.2, 0, 192.4, 1, 193.6, 1, 193.8, 0, 221.2, 0, 221.4, 1, 222.6, 1, 222.8, 0, 224.2, 0, 224.4, 1, 225.6, 1, 225.8, 0, 253.2, 0, 253.4, 1, 254.6, 1, 254.8, 0, 256, 0)
BCOL2 col2_src 0 V = {vdd} * pwl(v(code), -1, 0, 1.2, 0, 1.4, 1, 2.6, 1, 2.8, 0, 28.2, 0, 28.4, 1, 29.6, 1, 29.8, 0, 33.2, 0, 33.4, 1, 34.6, 1, 34.8, 0, 60.2, 0, 60.4, 1, 61.6, 1, 61.8, 0, 65.2, 0, 65.4, 1, 66.6, 1, 66.8, 0, 92.2, 0, 92.4, 1, 93.6, 1, 93.8, 0, 97.2, 0, 97.4, 1, 98.6, 1, 98.8, 0, 124.2, 0, 124.4, 1, 125.6, 1, 125.8, 0, 129.2, 0, 129.4, 1, 130.6, 1, 130.8, 0, 156.2, 0, 156.4, 1, 157.6, 1, 157.8, 0, 161.2, 0, 161.4, 1, 162.6, 1, 162.8, 0, 188.2, 0, 188.4, 1, 189.6, 1, 189.8, 0, 193.2, 0, 193.4, 1, 194.6, 1, 194.8, 0, 220.2, 0, 220.4, 1, 221.6, 1, 221.8, 0, 225.2, 0, 225.4, 1, 226.6, 1, 226.8, 0, 252.2, 0, 252.4, 1, 253.6, 1, 253.8, 0, 256, 0)
BCOL3 col3_src 0 V = {vdd} * pwl(v(code), -1, 0, 2.2, 0, 2.4, 1, 3.6, 1, 3.8, 0, 27.2, 0, 27.4, 1, 28.6, 1, 28.8, 0, 34.2, 0, 34.4, 1, 35.6, 1, 35.8, 0, 59.2, 0, 59.4, 1, 60.6, 1, 60.8, 0, 66.2, 0, 66.4, 1, 67.6, 1, 67.8, 0, 91.2, 0, 91.4, 1, 92.6, 1, 92.8, 0, 98.2, 0, 98.4, 1, 99.6, 1, 99.8, 0, 123.2, 0, 123.4, 1, 124.6, 1, 124.8, 0, 130.2, 0, 130.4, 1, 131.6, 1, 131.8, 0, 155.2, 0, 155.4, 1, 156.6, 1, 156.8, 0, 162.2, 0, 162.4, 1, 163.6, 1, 163.8, 0, 187.2, 0, 187.4, 1, 188.6, 1, 188.8, 0, 194.2, 0, 194.4, 1, 195.6, 1, 195.8, 0, 219.2, 0, 219.4, 1, 220.6, 1, 220.8, 0, 226.2, 0, 226.4, 1, 227.6, 1, 227.8, 0, 251.2, 0, 251.4, 1, 252.6, 1, 252.8, 0, 256, 0)
BCOL4 col4_src 0 V = {vdd} * pwl(v(code), -1, 0, 3.2, 0, 3.4, 1, 4.6, 1, 4.8, 0, 26.2, 0, 26.4, 1, 27.6, 1, 27.8, 0, 35.2, 0, 35.4, 1, 36.6, 1, 36.8, 0, 58.2, 0, 58.4, 1, 59.6, 1, 59.8, 0, 67.2, 0, 67.4, 1, 68.6, 1, 68.8, 0, 90.2, 0, 90.4, 1, 91.6, 1, 91.8, 0, 99.2, 0, 99.4, 1, 100.6, 1, 100.8, 0, 122.2, 0, 122.4, 1, 123.6, 1, 123.8, 0, 131.2, 0, 131.4, 1, 132.6, 1, 132.8, 0, 154.2, 0, 154.4, 1, 155.6, 1, 155.8, 0, 163.2, 0, 163.4, 1, 164.6, 1, 164.8, 0, 186.2, 0, 186.4, 1, 187.6, 1, 187.8, 0, 195.2, 0, 195.4, 1, 196.6, 1, 196.8, 0, 218.2, 0, 218.4, 1, 219.6, 1, 219.8, 0, 227.2, 0, 227.4, 1, 228.6, 1, 228.8, 0, 250.2, 0, 250.4, 1, 251.6, 1, 251.8, 0, 256, 0)
BCOL5 col5_src 0 V = {vdd} * pwl(v(code), -1, 0, 4.2, 0, 4.4, 1, 5.6, 1, 5.8, 0, 25.2, 0, 25.4, 1, 26.6, 1, 26.8, 0, 36.2, 0, 36.4, 1, 37.6, 1, 37.8, 0, 57.2, 0, 57.4, 1, 58.6, 1, 58.8, 0, 68.2, 0, 68.4, 1, 69.6, 1, 69.8, 0, 89.2, 0, 89.4, 1, 90.6, 1, 90.8, 0, 100.2, 0, 100.4, 1, 101.6, 1, 101.8, 0, 121.2, 0, 121.4, 1, 122.6, 1, 122.8, 0, 132.2, 0, 132.4, 1, 133.6, 1, 133.8, 0, 153.2, 0, 153.4, 1, 154.6, 1, 154.8, 0, 164.2, 0, 164.4, 1, 165.6, 1, 165.8, 0, 185.2, 0, 185.4, 1, 186.6, 1, 186.8, 0, 196.2, 0, 196.4, 1, 197.6, 1, 197.8, 0, 217.2, 0, 217.4, 1, 218.6, 1, 218.8, 0, 228.2, 0, 228.4, 1, 229.6, 1, 229.8, 0, 249.2, 0, 249.4, 1, 250.6, 1, 250.8, 0, 256, 0)
BCOL6 col6_src 0 V = {vdd} * pwl(v(code), -1, 0, 5.2, 0, 5.4, 1, 6.6, 1, 6.8, 0, 24.2, 0, 24.4, 1, 25.6, 1, 25.8, 0, 37.2, 0, 37.4, 1, 38.6, 1, 38.8, 0, 56.2, 0, 56.4, 1, 57.6, 1, 57.8, 0, 69.2, 0, 69.4, 1, 70.6, 1, 70.8, 0, 88.2, 0, 88.4, 1, 89.6, 1, 89.8, 0, 101.2, 0, 101.4, 1, 102.6, 1, 102.8, 0, 120.2, 0, 120.4, 1, 121.6, 1, 121.8, 0, 133.2, 0, 133.4, 1, 134.6, 1, 134.8, 0, 152.2, 0, 152.4, 1, 153.6, 1, 153.8, 0, 165.2, 0, 165.4, 1, 166.6, 1, 166.8, 0, 184.2, 0, 184.4, 1, 185.6, 1, 185.8, 0, 197.2, 0, 197.4, 1, 198.6, 1, 198.8, 0, 216.2, 0, 216.4, 1, 217.6, 1, 217.8, 0, 229.2, 0, 229.4, 1, 230.6, 1, 230.8, 0, 248.2, 0, 248.4, 1, 249.6, 1, 249.8, 0, 256, 0)
BCOL7 col7_src 0 V = {vdd} * pwl(v(code), -1, 0, 6.2, 0, 6.4, 1, 7.6, 1, 7.8, 0, 23.2, 0, 23.4, 1, 24.6, 1, 24.8, 0, 38.2, 0, 38.4, 1, 39.6, 1, 39.8, 0, 55.2, 0, 55.4, 1, 56.6, 1, 56.8, 0, 70.2, 0, 70.4, 1, 71.6, 1, 71.8, 0, 87.2, 0, 87.4, 1, 88.6, 1, 88.8, 0, 102.2, 0, 102.4, 1, 103.6, 1, 103.8, 0, 119.2, 0, 119.4, 1, 120.6, 1, 120.8, 0, 134.2, 0, 134.4, 1, 135.6, 1, 135.8, 0, 151.2, 0, 151.4, 1, 152.6, 1, 152.8, 0, 166.2, 0, 166.4, 1, 167.6, 1, 167.8, 0, 183.2, 0, 183.4, 1, 184.6, 1, 184.8, 0, 198.2, 0, 198.4, 1, 199.6, 1, 199.8, 0, 215.2, 0, 215.4, 1, 216.6, 1, 216.8, 0, 230.2, 0, 230.4, 1, 231.6, 1, 231.8, 0, 247.2, 0, 247.4, 1, 248.6, 1, 248.8, 0, 256, 0)
BCOL8 col8_src 0 V = {vdd} * pwl(v(code), -1, 0, 7.2, 0, 7.4, 1, 8.6, 1, 8.8, 0, 22.2, 0, 22.4, 1, 23.6, 1, 23.8, 0, 39.2, 0, 39.4, 1, 40.6, 1, 40.8, 0, 54.2, 0, 54.4, 1, 55.6, 1, 55.8, 0, 71.2, 0, 71.4, 1, 72.6, 1, 72.8, 0, 86.2, 0, 86.4, 1, 87.6, 1, 87.8, 0, 103.2, 0, 103.4, 1, 104.6, 1, 104.8, 0, 118.2, 0, 118.4, 1, 119.6, 1, 119.8, 0, 135.2, 0, 135.4, 1, 136.6, 1, 136.8, 0, 150.2, 0, 150.4, 1, 151.6, 1, 151.8, 0, 167.2, 0, 167.4, 1, 168.6, 1, 168.8, 0, 182.2, 0, 182.4, 1, 183.6, 1, 183.8, 0, 199.2, 0, 199.4, 1, 200.6, 1, 200.8, 0, 214.2, 0, 214.4, 1, 215.6, 1, 215.8, 0, 231.2, 0, 231.4, 1, 232.6, 1, 232.8, 0, 246.2, 0, 246.4, 1, 247.6, 1, 247.8, 0, 256, 0)
BCOL9 col9_src 0 V = {vdd} * pwl(v(code), -1, 0, 8.2, 0, 8.4, 1, 9.6, 1, 9.8, 0, 21.2, 0, 21.4, 1, 22.6, 1, 22.8, 0, 40.2, 0, 40.4, 1, 41.6, 1, 41.8, 0, 53.2, 0, 53.4, 1, 54.6, 1, 54.8, 0, 72.2, 0, 72.4, 1, 73.6, 1, 73.8, 0, 85.2, 0, 85.4, 1, 86.6, 1, 86.8, 0, 104.2, 0, 104.4, 1, 105.6, 1, 105.8, 0, 117.2, 0, 117.4, 1, 118.6, 1, 118.8, 0, 136.2, 0, 136.4, 1, 137.6, 1, 137.8, 0, 149.2, 0, 149.4, 1, 150.6, 1, 150.8, 0, 168.2, 0, 168.4, 1, 169.6, 1, 169.8, 0, 181.2, 0, 181.4, 1, 182.6, 1, 182.8, 0, 200.2, 0, 200.4, 1, 201.6, 1, 201.8, 0, 213.2, 0, 213.4, 1, 214.6, 1, 214.8, 0, 232.2, 0, 232.4, 1, 233.6, 1, 233.8, 0, 245.2, 0, 245.4, 1, 246.6, 1, 246.8, 0, 256, 0)
BCOL10 col10_src 0 V = {vdd} * pwl(v(code), -1, 0, 9.2, 0, 9.4, 1, 10.6, 1, 10.8, 0, 20.2, 0, 20.4, 1, 21.6, 1, 21.8, 0, 41.2, 0, 41.4, 1, 42.6, 1, 42.8, 0, 52.2, 0, 52.4, 1, 53.6, 1, 53.8, 0, 73.2, 0, 73.4, 1, 74.6, 1, 74.8, 0, 84.2, 0, 84.4, 1, 85.6, 1, 85.8, 0, 105.2, 0, 105.4, 1, 106.6, 1, 106.8, 0, 116.2, 0, 116.4, 1, 117.6, 1, 117.8, 0, 137.2, 0, 137.4, 1, 138.6, 1, 138.8, 0, 148.2, 0, 148.4, 1, 149.6, 1, 149.8, 0, 169.2, 0, 169.4, 1, 170.6, 1, 170.8, 0, 180.2, 0, 180.4, 1, 181.6, 1, 181.8, 0, 201.2, 0, 201.4, 1, 202.6, 1, 202.8, 0, 212.2, 0, 212.4, 1, 213.6, 1, 213.8, 0, 233.2, 0, 233.4, 1, 234.6, 1, 234.8, 0, 244.2, 0, 244.4, 1, 245.6, 1, 245.8, 0, 256, 0)
BCOL11 col11_src 0 V = {vdd} * pwl(v(code), -1, 0, 10.2, 0, 10.4, 1, 11.6, 1, 11.8, 0, 19.2, 0, 19.4, 1, 20.6, 1, 20.8, 0, 42.2, 0, 42.4, 1, 43.6, 1, 43.8, 0, 51.2, 0, 51.4, 1, 52.6, 1, 52.8, 0, 74.2, 0, 74.4, 1, 75.6, 1, 75.8, 0, 83.2, 0, 83.4, 1, 84.6, 1, 84.8, 0, 106.2, 0, 106.4, 1, 107.6, 1, 107.8, 0, 115.2, 0, 115.4, 1, 116.6, 1, 116.8, 0, 138.2, 0, 138.4, 1, 139.6, 1, 139.8, 0, 147.2, 0, 147.4, 1, 148.6, 1, 148.8, 0, 170.2, 0, 170.4, 1, 171.6, 1, 171.8, 0, 179.2, 0, 179.4, 1, 180.6, 1, 180.8, 0, 202.2, 0, 202.4, 1, 203.6, 1, 203.8, 0, 211.2, 0, 211.4, 1, 212.6, 1, 212.8, 0, 234.2, 0, 234.4, 1, 235.6, 1, 235.8, 0, 243.2, 0, 243.4, 1, 244.6, 1, 244.8, 0, 256, 0)
BCOL12 col12_src 0 V = {vdd} * pwl(v(code), -1, 0, 11.2, 0, 11.4, 1, 12.6, 1, 12.8, 0, 18.2, 0, 18.4, 1, 19.6, 1, 19.8, 0, 43.2, 0, 43.4, 1, 44.6, 1, 44.8, 0, 50.2, 0, 50.4, 1, 51.6, 1, 51.8, 0, 75.2, 0, 75.4, 1, 76.6, 1, 76.8, 0, 82.2, 0, 82.4, 1, 83.6, 1, 83.8, 0, 107.2, 0, 107.4, 1, 108.6, 1, 108.8, 0, 114.2, 0, 114.4, 1, 115.6, 1, 115.8, 0, 139.2, 0, 139.4, 1, 140.6, 1, 140.8, 0, 146.2, 0, 146.4, 1, 147.6, 1, 147.8, 0, 171.2, 0, 171.4, 1, 172.6, 1, 172.8, 0, 178.2, 0, 178.4, 1, 179.6, 1, 179.8, 0, 203.2, 0, 203.4, 1, 204.6, 1, 204.8, 0, 210.2, 0, 210.4, 1, 211.6, 1, 211.8, 0, 235.2, 0, 235.4, 1, 236.6, 1, 236.8, 0, 242.2, 0, 242.4, 1, 243.6, 1, 243.8, 0, 256, 0)
BCOL13 col13_src 0 V = {vdd} * pwl(v(code), -1, 0, 12.2, 0, 12.4, 1, 13.6, 1, 13.8, 0, 17.2, 0, 17.4, 1, 18.6, 1, 18.8, 0, 44.2, 0, 44.4, 1, 45.6, 1, 45.8, 0, 49.2, 0, 49.4, 1, 50.6, 1, 50.8, 0, 76.2, 0, 76.4, 1, 77.6, 1, 77.8, 0, 81.2, 0, 81.4, 1, 82.6, 1, 82.8, 0, 108.2, 0, 108.4, 1, 109.6, 1, 109.8, 0, 113.2, 0, 113.4, 1, 114.6, 1, 114.8, 0, 140.2, 0, 140.4, 1, 141.6, 1, 141.8, 0, 145.2, 0, 145.4, 1, 146.6, 1, 146.8, 0, 172.2, 0, 172.4, 1, 173.6, 1, 173.8, 0, 177.2, 0, 177.4, 1, 178.6, 1, 178.8, 0, 204.2, 0, 204.4, 1, 205.6, 1, 205.8, 0, 209.2, 0, 209.4, 1, 210.6, 1, 210.8, 0, 236.2, 0, 236.4, 1, 237.6, 1, 237.8, 0, 241.2, 0, 241.4, 1, 242.6, 1, 242.8, 0, 256, 0)
BCOL14 col14_src 0 V = {vdd} * pwl(v(code), -1, 0, 13.2, 0, 13.4, 1, 14.6, 1, 14.8, 0, 16.2, 0, 16.4, 1, 17.6, 1, 17.8, 0, 45.2, 0, 45.4, 1, 46.6, 1, 46.8, 0, 48.2, 0, 48.4, 1, 49.6, 1, 49.8, 0, 77.2, 0, 77.4, 1, 78.6, 1, 78.8, 0, 80.2, 0, 80.4, 1, 81.6, 1, 81.8, 0, 109.2, 0, 109.4, 1, 110.6, 1, 110.8, 0, 112.2, 0, 112.4, 1, 113.6, 1, 113.8, 0, 141.2, 0, 141.4, 1, 142.6, 1, 142.8, 0, 144.2, 0, 144.4, 1, 145.6, 1, 145.8, 0, 173.2, 0, 173.4, 1, 174.6, 1, 174.8, 0, 176.2, 0, 176.4, 1, 177.6, 1, 177.8, 0, 205.2, 0, 205.4, 1, 206.6, 1, 206.8, 0, 208.2, 0, 208.4, 1, 209.6, 1, 209.8, 0, 237.2, 0, 237.4, 1, 238.6, 1, 238.8, 0, 240.2, 0, 240.4, 1, 241.6, 1, 241.8, 0, 256, 0)
BCOL15 col15_src 0 V = {vdd} * pwl(v(code), -1, 0, 14.2, 0, 14.4, 1, 16.6, 1, 16.8, 0, 46.2, 0, 46.4, 1, 48.6, 1, 48.8, 0, 78.2, 0, 78.4, 1, 80.6, 1, 80.8, 0, 110.2, 0, 110.4, 1, 112.6, 1, 112.8, 0, 142.2, 0, 142.4, 1, 144.6, 1, 144.8, 0, 174.2, 0, 174.4, 1, 176.6, 1, 176.8, 0, 206.2, 0, 206.4, 1, 208.6, 1, 208.8, 0, 238.2, 0, 238.4, 1, 240.6, 1, 240.8, 0, 256, 0)
BROW0B row0b_src 0 V = {vdd} - v(row0_src)
BROW1B row1b_src 0 V = {vdd} - v(row1_src)
BROW2B row2b_src 0 V = {vdd} - v(row2_src)
BROW3B row3b_src 0 V = {vdd} - v(row3_src)
BROW4B row4b_src 0 V = {vdd} - v(row4_src)
BROW5B row5b_src 0 V = {vdd} - v(row5_src)
BROW6B row6b_src 0 V = {vdd} - v(row6_src)
BROW7B row7b_src 0 V = {vdd} - v(row7_src)
BROW8B row8b_src 0 V = {vdd} - v(row8_src)
BROW9B row9b_src 0 V = {vdd} - v(row9_src)
BROW10B row10b_src 0 V = {vdd} - v(row10_src)
BROW11B row11b_src 0 V = {vdd} - v(row11_src)
BROW12B row12b_src 0 V = {vdd} - v(row12_src)
BROW13B row13b_src 0 V = {vdd} - v(row13_src)
BROW14B row14b_src 0 V = {vdd} - v(row14_src)
BROW15B row15b_src 0 V = {vdd} - v(row15_src)
BCOL0B col0b_src 0 V = {vdd} - v(col0_src)
BCOL1B col1b_src 0 V = {vdd} - v(col1_src)
BCOL2B col2b_src 0 V = {vdd} - v(col2_src)
BCOL3B col3b_src 0 V = {vdd} - v(col3_src)
BCOL4B col4b_src 0 V = {vdd} - v(col4_src)
BCOL5B col5b_src 0 V = {vdd} - v(col5_src)
BCOL6B col6b_src 0 V = {vdd} - v(col6_src)
BCOL7B col7b_src 0 V = {vdd} - v(col7_src)
BCOL8B col8b_src 0 V = {vdd} - v(col8_src)
BCOL9B col9b_src 0 V = {vdd} - v(col9_src)
BCOL10B col10b_src 0 V = {vdd} - v(col10_src)
BCOL11B col11b_src 0 V = {vdd} - v(col11_src)
BCOL12B col12b_src 0 V = {vdd} - v(col12_src)
BCOL13B col13b_src 0 V = {vdd} - v(col13_src)
BCOL14B col14b_src 0 V = {vdd} - v(col14_src)
BCOL15B col15b_src 0 V = {vdd} - v(col15_src)
XRROW0 row0_src row0 0 rppd w=0.5u l=2u b=0 m=1
XRROWB0 row0b_src rowb0 0 rppd w=0.5u l=2u b=0 m=1
XRROW1 row1_src row1 0 rppd w=0.5u l=2u b=0 m=1
XRROWB1 row1b_src rowb1 0 rppd w=0.5u l=2u b=0 m=1
XRROW2 row2_src row2 0 rppd w=0.5u l=2u b=0 m=1
XRROWB2 row2b_src rowb2 0 rppd w=0.5u l=2u b=0 m=1
XRROW3 row3_src row3 0 rppd w=0.5u l=2u b=0 m=1
XRROWB3 row3b_src rowb3 0 rppd w=0.5u l=2u b=0 m=1
XRROW4 row4_src row4 0 rppd w=0.5u l=2u b=0 m=1
XRROWB4 row4b_src rowb4 0 rppd w=0.5u l=2u b=0 m=1
XRROW5 row5_src row5 0 rppd w=0.5u l=2u b=0 m=1
XRROWB5 row5b_src rowb5 0 rppd w=0.5u l=2u b=0 m=1
XRROW6 row6_src row6 0 rppd w=0.5u l=2u b=0 m=1
XRROWB6 row6b_src rowb6 0 rppd w=0.5u l=2u b=0 m=1
XRROW7 row7_src row7 0 rppd w=0.5u l=2u b=0 m=1
XRROWB7 row7b_src rowb7 0 rppd w=0.5u l=2u b=0 m=1
XRROW8 row8_src row8 0 rppd w=0.5u l=2u b=0 m=1
XRROWB8 row8b_src rowb8 0 rppd w=0.5u l=2u b=0 m=1
XRROW9 row9_src row9 0 rppd w=0.5u l=2u b=0 m=1
XRROWB9 row9b_src rowb9 0 rppd w=0.5u l=2u b=0 m=1
XRROW10 row10_src row10 0 rppd w=0.5u l=2u b=0 m=1
XRROWB10 row10b_src rowb10 0 rppd w=0.5u l=2u b=0 m=1
XRROW11 row11_src row11 0 rppd w=0.5u l=2u b=0 m=1
XRROWB11 row11b_src rowb11 0 rppd w=0.5u l=2u b=0 m=1
XRROW12 row12_src row12 0 rppd w=0.5u l=2u b=0 m=1
XRROWB12 row12b_src rowb12 0 rppd w=0.5u l=2u b=0 m=1
XRROW13 row13_src row13 0 rppd w=0.5u l=2u b=0 m=1
XRROWB13 row13b_src rowb13 0 rppd w=0.5u l=2u b=0 m=1
XRROW14 row14_src row14 0 rppd w=0.5u l=2u b=0 m=1
XRROWB14 row14b_src rowb14 0 rppd w=0.5u l=2u b=0 m=1
XRROW15 row15_src row15 0 rppd w=0.5u l=2u b=0 m=1
XRROWB15 row15b_src rowb15 0 rppd w=0.5u l=2u b=0 m=1
XRCOL0 col0_src col0 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB0 col0b_src colb0 0 rppd w=0.5u l=2u b=0 m=1
XRCOL1 col1_src col1 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB1 col1b_src colb1 0 rppd w=0.5u l=2u b=0 m=1
XRCOL2 col2_src col2 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB2 col2b_src colb2 0 rppd w=0.5u l=2u b=0 m=1
XRCOL3 col3_src col3 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB3 col3b_src colb3 0 rppd w=0.5u l=2u b=0 m=1
XRCOL4 col4_src col4 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB4 col4b_src colb4 0 rppd w=0.5u l=2u b=0 m=1
XRCOL5 col5_src col5 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB5 col5b_src colb5 0 rppd w=0.5u l=2u b=0 m=1
XRCOL6 col6_src col6 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB6 col6b_src colb6 0 rppd w=0.5u l=2u b=0 m=1
XRCOL7 col7_src col7 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB7 col7b_src colb7 0 rppd w=0.5u l=2u b=0 m=1
XRCOL8 col8_src col8 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB8 col8b_src colb8 0 rppd w=0.5u l=2u b=0 m=1
XRCOL9 col9_src col9 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB9 col9b_src colb9 0 rppd w=0.5u l=2u b=0 m=1
XRCOL10 col10_src col10 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB10 col10b_src colb10 0 rppd w=0.5u l=2u b=0 m=1
XRCOL11 col11_src col11 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB11 col11b_src colb11 0 rppd w=0.5u l=2u b=0 m=1
XRCOL12 col12_src col12 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB12 col12b_src colb12 0 rppd w=0.5u l=2u b=0 m=1
XRCOL13 col13_src col13 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB13 col13b_src colb13 0 rppd w=0.5u l=2u b=0 m=1
XRCOL14 col14_src col14 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB14 col14b_src colb14 0 rppd w=0.5u l=2u b=0 m=1
XRCOL15 col15_src col15 0 rppd w=0.5u l=2u b=0 m=1
XRCOLB15 col15b_src colb15 0 rppd w=0.5u l=2u b=0 m=1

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
+ en enb sw swb swb vout bgood pulvid_path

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
let code = v(code)
wrdata linearity.txt code vtap vout
.endc
.end
