pulvid static linearity from the code inputs

.include ../spice/pulvid_dac.spice

* supply
VAVDD avdd 0 {vdd}

* references through their source impedance and pin capacitance
VREFH refh_src 0 1.3
XRREFH refh_src vrefh 0 rppd w=10u l=1.8u b=0 m=1
XCREFH vrefh 0 cap_cmim w=57.7u l=57.7u m=1
VREFL refl_src 0 0.3
XRREFL refl_src vrefl 0 rppd w=10u l=1.8u b=0 m=1
XCREFL vrefl 0 cap_cmim w=57.7u l=57.7u m=1

* code bits at AVDD level through 1.2 kohm, as the level shifters drive the converter
* No shifter latch sits in the DC path. The codes are visited in an order that flips one bit a step,
* and between two codes both lines of that bit are low, so the decoder holds the old and the new
* select on together and TAP keeps its path.
VCODE code 0 0
* code bits at AVDD level and the code each sweep point reads, typed out by benches/code_bits.py
BD0 d0_src 0 V = {vdd} * pwl(v(code), -1, 0, 0.6, 0, 0.8, 1, 2.2, 1, 2.4, 0, 4.6, 0, 4.8, 1, 6.2, 1, 6.4, 0, 8.6, 0, 8.8, 1, 10.2, 1, 10.4, 0, 12.6, 0, 12.8, 1, 14.2, 1, 14.4, 0, 16.6, 0, 16.8, 1, 18.2, 1, 18.4, 0, 20.6, 0, 20.8, 1, 22.2, 1, 22.4, 0, 24.6, 0, 24.8, 1, 26.2, 1, 26.4, 0, 28.6, 0, 28.8, 1, 30.2, 1, 30.4, 0, 32.6, 0, 32.8, 1, 34.2, 1, 34.4, 0, 36.6, 0, 36.8, 1, 38.2, 1, 38.4, 0, 40.6, 0, 40.8, 1, 42.2, 1, 42.4, 0, 44.6, 0, 44.8, 1, 46.2, 1, 46.4, 0, 48.6, 0, 48.8, 1, 50.2, 1, 50.4, 0, 52.6, 0, 52.8, 1, 54.2, 1, 54.4, 0, 56.6, 0, 56.8, 1, 58.2, 1, 58.4, 0, 60.6, 0, 60.8, 1, 62.2, 1, 62.4, 0, 64.6, 0, 64.8, 1, 66.2, 1, 66.4, 0, 68.6, 0, 68.8, 1, 70.2, 1, 70.4, 0, 72.6, 0, 72.8, 1, 74.2, 1, 74.4, 0, 76.6, 0, 76.8, 1, 78.2, 1, 78.4, 0, 80.6, 0, 80.8, 1, 82.2, 1, 82.4, 0, 84.6, 0, 84.8, 1, 86.2, 1, 86.4, 0, 88.6, 0, 88.8, 1, 90.2, 1, 90.4, 0, 92.6, 0, 92.8, 1, 94.2, 1, 94.4, 0, 96.6, 0, 96.8, 1, 98.2, 1, 98.4, 0, 100.6, 0, 100.8, 1, 102.2, 1, 102.4, 0, 104.6, 0, 104.8, 1, 106.2, 1, 106.4, 0, 108.6, 0, 108.8, 1, 110.2, 1, 110.4, 0, 112.6, 0, 112.8, 1, 114.2, 1, 114.4, 0, 116.6, 0, 116.8, 1, 118.2, 1, 118.4, 0, 120.6, 0, 120.8, 1, 122.2, 1, 122.4, 0, 124.6, 0, 124.8, 1, 126.2, 1, 126.4, 0, 128.6, 0, 128.8, 1, 130.2, 1, 130.4, 0, 132.6, 0, 132.8, 1, 134.2, 1, 134.4, 0, 136.6, 0, 136.8, 1, 138.2, 1, 138.4, 0, 140.6, 0, 140.8, 1, 142.2, 1, 142.4, 0, 144.6, 0, 144.8, 1, 146.2, 1, 146.4, 0, 148.6, 0, 148.8, 1, 150.2, 1, 150.4, 0, 152.6, 0, 152.8, 1, 154.2, 1, 154.4, 0, 156.6, 0, 156.8, 1, 158.2, 1, 158.4, 0, 160.6, 0, 160.8, 1, 162.2, 1, 162.4, 0, 164.6, 0, 164.8, 1, 166.2, 1, 166.4, 0, 168.6, 0, 168.8, 1, 170.2, 1, 170.4, 0, 172.6, 0, 172.8, 1, 174.2, 1, 174.4, 0, 176.6, 0, 176.8, 1, 178.2, 1, 178.4, 0, 180.6, 0, 180.8, 1, 182.2, 1, 182.4, 0, 184.6, 0, 184.8, 1, 186.2, 1, 186.4, 0, 188.6, 0, 188.8, 1, 190.2, 1, 190.4, 0, 192.6, 0, 192.8, 1, 194.2, 1, 194.4, 0, 196.6, 0, 196.8, 1, 198.2, 1, 198.4, 0, 200.6, 0, 200.8, 1, 202.2, 1, 202.4, 0, 204.6, 0, 204.8, 1, 206.2, 1, 206.4, 0, 208.6, 0, 208.8, 1, 210.2, 1, 210.4, 0, 212.6, 0, 212.8, 1, 214.2, 1, 214.4, 0, 216.6, 0, 216.8, 1, 218.2, 1, 218.4, 0, 220.6, 0, 220.8, 1, 222.2, 1, 222.4, 0, 224.6, 0, 224.8, 1, 226.2, 1, 226.4, 0, 228.6, 0, 228.8, 1, 230.2, 1, 230.4, 0, 232.6, 0, 232.8, 1, 234.2, 1, 234.4, 0, 236.6, 0, 236.8, 1, 238.2, 1, 238.4, 0, 240.6, 0, 240.8, 1, 242.2, 1, 242.4, 0, 244.6, 0, 244.8, 1, 246.2, 1, 246.4, 0, 248.6, 0, 248.8, 1, 250.2, 1, 250.4, 0, 252.6, 0, 252.8, 1, 254.2, 1, 254.4, 0, 256, 0)
BDB0 db0_src 0 V = {vdd} * pwl(v(code), -1, 1, 0.2, 1, 0.4, 0, 2.6, 0, 2.8, 1, 4.2, 1, 4.4, 0, 6.6, 0, 6.8, 1, 8.2, 1, 8.4, 0, 10.6, 0, 10.8, 1, 12.2, 1, 12.4, 0, 14.6, 0, 14.8, 1, 16.2, 1, 16.4, 0, 18.6, 0, 18.8, 1, 20.2, 1, 20.4, 0, 22.6, 0, 22.8, 1, 24.2, 1, 24.4, 0, 26.6, 0, 26.8, 1, 28.2, 1, 28.4, 0, 30.6, 0, 30.8, 1, 32.2, 1, 32.4, 0, 34.6, 0, 34.8, 1, 36.2, 1, 36.4, 0, 38.6, 0, 38.8, 1, 40.2, 1, 40.4, 0, 42.6, 0, 42.8, 1, 44.2, 1, 44.4, 0, 46.6, 0, 46.8, 1, 48.2, 1, 48.4, 0, 50.6, 0, 50.8, 1, 52.2, 1, 52.4, 0, 54.6, 0, 54.8, 1, 56.2, 1, 56.4, 0, 58.6, 0, 58.8, 1, 60.2, 1, 60.4, 0, 62.6, 0, 62.8, 1, 64.2, 1, 64.4, 0, 66.6, 0, 66.8, 1, 68.2, 1, 68.4, 0, 70.6, 0, 70.8, 1, 72.2, 1, 72.4, 0, 74.6, 0, 74.8, 1, 76.2, 1, 76.4, 0, 78.6, 0, 78.8, 1, 80.2, 1, 80.4, 0, 82.6, 0, 82.8, 1, 84.2, 1, 84.4, 0, 86.6, 0, 86.8, 1, 88.2, 1, 88.4, 0, 90.6, 0, 90.8, 1, 92.2, 1, 92.4, 0, 94.6, 0, 94.8, 1, 96.2, 1, 96.4, 0, 98.6, 0, 98.8, 1, 100.2, 1, 100.4, 0, 102.6, 0, 102.8, 1, 104.2, 1, 104.4, 0, 106.6, 0, 106.8, 1, 108.2, 1, 108.4, 0, 110.6, 0, 110.8, 1, 112.2, 1, 112.4, 0, 114.6, 0, 114.8, 1, 116.2, 1, 116.4, 0, 118.6, 0, 118.8, 1, 120.2, 1, 120.4, 0, 122.6, 0, 122.8, 1, 124.2, 1, 124.4, 0, 126.6, 0, 126.8, 1, 128.2, 1, 128.4, 0, 130.6, 0, 130.8, 1, 132.2, 1, 132.4, 0, 134.6, 0, 134.8, 1, 136.2, 1, 136.4, 0, 138.6, 0, 138.8, 1, 140.2, 1, 140.4, 0, 142.6, 0, 142.8, 1, 144.2, 1, 144.4, 0, 146.6, 0, 146.8, 1, 148.2, 1, 148.4, 0, 150.6, 0, 150.8, 1, 152.2, 1, 152.4, 0, 154.6, 0, 154.8, 1, 156.2, 1, 156.4, 0, 158.6, 0, 158.8, 1, 160.2, 1, 160.4, 0, 162.6, 0, 162.8, 1, 164.2, 1, 164.4, 0, 166.6, 0, 166.8, 1, 168.2, 1, 168.4, 0, 170.6, 0, 170.8, 1, 172.2, 1, 172.4, 0, 174.6, 0, 174.8, 1, 176.2, 1, 176.4, 0, 178.6, 0, 178.8, 1, 180.2, 1, 180.4, 0, 182.6, 0, 182.8, 1, 184.2, 1, 184.4, 0, 186.6, 0, 186.8, 1, 188.2, 1, 188.4, 0, 190.6, 0, 190.8, 1, 192.2, 1, 192.4, 0, 194.6, 0, 194.8, 1, 196.2, 1, 196.4, 0, 198.6, 0, 198.8, 1, 200.2, 1, 200.4, 0, 202.6, 0, 202.8, 1, 204.2, 1, 204.4, 0, 206.6, 0, 206.8, 1, 208.2, 1, 208.4, 0, 210.6, 0, 210.8, 1, 212.2, 1, 212.4, 0, 214.6, 0, 214.8, 1, 216.2, 1, 216.4, 0, 218.6, 0, 218.8, 1, 220.2, 1, 220.4, 0, 222.6, 0, 222.8, 1, 224.2, 1, 224.4, 0, 226.6, 0, 226.8, 1, 228.2, 1, 228.4, 0, 230.6, 0, 230.8, 1, 232.2, 1, 232.4, 0, 234.6, 0, 234.8, 1, 236.2, 1, 236.4, 0, 238.6, 0, 238.8, 1, 240.2, 1, 240.4, 0, 242.6, 0, 242.8, 1, 244.2, 1, 244.4, 0, 246.6, 0, 246.8, 1, 248.2, 1, 248.4, 0, 250.6, 0, 250.8, 1, 252.2, 1, 252.4, 0, 254.6, 0, 254.8, 1, 256, 1)
BD1 d1_src 0 V = {vdd} * pwl(v(code), -1, 0, 1.6, 0, 1.8, 1, 5.2, 1, 5.4, 0, 9.6, 0, 9.8, 1, 13.2, 1, 13.4, 0, 17.6, 0, 17.8, 1, 21.2, 1, 21.4, 0, 25.6, 0, 25.8, 1, 29.2, 1, 29.4, 0, 33.6, 0, 33.8, 1, 37.2, 1, 37.4, 0, 41.6, 0, 41.8, 1, 45.2, 1, 45.4, 0, 49.6, 0, 49.8, 1, 53.2, 1, 53.4, 0, 57.6, 0, 57.8, 1, 61.2, 1, 61.4, 0, 65.6, 0, 65.8, 1, 69.2, 1, 69.4, 0, 73.6, 0, 73.8, 1, 77.2, 1, 77.4, 0, 81.6, 0, 81.8, 1, 85.2, 1, 85.4, 0, 89.6, 0, 89.8, 1, 93.2, 1, 93.4, 0, 97.6, 0, 97.8, 1, 101.2, 1, 101.4, 0, 105.6, 0, 105.8, 1, 109.2, 1, 109.4, 0, 113.6, 0, 113.8, 1, 117.2, 1, 117.4, 0, 121.6, 0, 121.8, 1, 125.2, 1, 125.4, 0, 129.6, 0, 129.8, 1, 133.2, 1, 133.4, 0, 137.6, 0, 137.8, 1, 141.2, 1, 141.4, 0, 145.6, 0, 145.8, 1, 149.2, 1, 149.4, 0, 153.6, 0, 153.8, 1, 157.2, 1, 157.4, 0, 161.6, 0, 161.8, 1, 165.2, 1, 165.4, 0, 169.6, 0, 169.8, 1, 173.2, 1, 173.4, 0, 177.6, 0, 177.8, 1, 181.2, 1, 181.4, 0, 185.6, 0, 185.8, 1, 189.2, 1, 189.4, 0, 193.6, 0, 193.8, 1, 197.2, 1, 197.4, 0, 201.6, 0, 201.8, 1, 205.2, 1, 205.4, 0, 209.6, 0, 209.8, 1, 213.2, 1, 213.4, 0, 217.6, 0, 217.8, 1, 221.2, 1, 221.4, 0, 225.6, 0, 225.8, 1, 229.2, 1, 229.4, 0, 233.6, 0, 233.8, 1, 237.2, 1, 237.4, 0, 241.6, 0, 241.8, 1, 245.2, 1, 245.4, 0, 249.6, 0, 249.8, 1, 253.2, 1, 253.4, 0, 256, 0)
BDB1 db1_src 0 V = {vdd} * pwl(v(code), -1, 1, 1.2, 1, 1.4, 0, 5.6, 0, 5.8, 1, 9.2, 1, 9.4, 0, 13.6, 0, 13.8, 1, 17.2, 1, 17.4, 0, 21.6, 0, 21.8, 1, 25.2, 1, 25.4, 0, 29.6, 0, 29.8, 1, 33.2, 1, 33.4, 0, 37.6, 0, 37.8, 1, 41.2, 1, 41.4, 0, 45.6, 0, 45.8, 1, 49.2, 1, 49.4, 0, 53.6, 0, 53.8, 1, 57.2, 1, 57.4, 0, 61.6, 0, 61.8, 1, 65.2, 1, 65.4, 0, 69.6, 0, 69.8, 1, 73.2, 1, 73.4, 0, 77.6, 0, 77.8, 1, 81.2, 1, 81.4, 0, 85.6, 0, 85.8, 1, 89.2, 1, 89.4, 0, 93.6, 0, 93.8, 1, 97.2, 1, 97.4, 0, 101.6, 0, 101.8, 1, 105.2, 1, 105.4, 0, 109.6, 0, 109.8, 1, 113.2, 1, 113.4, 0, 117.6, 0, 117.8, 1, 121.2, 1, 121.4, 0, 125.6, 0, 125.8, 1, 129.2, 1, 129.4, 0, 133.6, 0, 133.8, 1, 137.2, 1, 137.4, 0, 141.6, 0, 141.8, 1, 145.2, 1, 145.4, 0, 149.6, 0, 149.8, 1, 153.2, 1, 153.4, 0, 157.6, 0, 157.8, 1, 161.2, 1, 161.4, 0, 165.6, 0, 165.8, 1, 169.2, 1, 169.4, 0, 173.6, 0, 173.8, 1, 177.2, 1, 177.4, 0, 181.6, 0, 181.8, 1, 185.2, 1, 185.4, 0, 189.6, 0, 189.8, 1, 193.2, 1, 193.4, 0, 197.6, 0, 197.8, 1, 201.2, 1, 201.4, 0, 205.6, 0, 205.8, 1, 209.2, 1, 209.4, 0, 213.6, 0, 213.8, 1, 217.2, 1, 217.4, 0, 221.6, 0, 221.8, 1, 225.2, 1, 225.4, 0, 229.6, 0, 229.8, 1, 233.2, 1, 233.4, 0, 237.6, 0, 237.8, 1, 241.2, 1, 241.4, 0, 245.6, 0, 245.8, 1, 249.2, 1, 249.4, 0, 253.6, 0, 253.8, 1, 256, 1)
BD2 d2_src 0 V = {vdd} * pwl(v(code), -1, 0, 3.6, 0, 3.8, 1, 11.2, 1, 11.4, 0, 19.6, 0, 19.8, 1, 27.2, 1, 27.4, 0, 35.6, 0, 35.8, 1, 43.2, 1, 43.4, 0, 51.6, 0, 51.8, 1, 59.2, 1, 59.4, 0, 67.6, 0, 67.8, 1, 75.2, 1, 75.4, 0, 83.6, 0, 83.8, 1, 91.2, 1, 91.4, 0, 99.6, 0, 99.8, 1, 107.2, 1, 107.4, 0, 115.6, 0, 115.8, 1, 123.2, 1, 123.4, 0, 131.6, 0, 131.8, 1, 139.2, 1, 139.4, 0, 147.6, 0, 147.8, 1, 155.2, 1, 155.4, 0, 163.6, 0, 163.8, 1, 171.2, 1, 171.4, 0, 179.6, 0, 179.8, 1, 187.2, 1, 187.4, 0, 195.6, 0, 195.8, 1, 203.2, 1, 203.4, 0, 211.6, 0, 211.8, 1, 219.2, 1, 219.4, 0, 227.6, 0, 227.8, 1, 235.2, 1, 235.4, 0, 243.6, 0, 243.8, 1, 251.2, 1, 251.4, 0, 256, 0)
BDB2 db2_src 0 V = {vdd} * pwl(v(code), -1, 1, 3.2, 1, 3.4, 0, 11.6, 0, 11.8, 1, 19.2, 1, 19.4, 0, 27.6, 0, 27.8, 1, 35.2, 1, 35.4, 0, 43.6, 0, 43.8, 1, 51.2, 1, 51.4, 0, 59.6, 0, 59.8, 1, 67.2, 1, 67.4, 0, 75.6, 0, 75.8, 1, 83.2, 1, 83.4, 0, 91.6, 0, 91.8, 1, 99.2, 1, 99.4, 0, 107.6, 0, 107.8, 1, 115.2, 1, 115.4, 0, 123.6, 0, 123.8, 1, 131.2, 1, 131.4, 0, 139.6, 0, 139.8, 1, 147.2, 1, 147.4, 0, 155.6, 0, 155.8, 1, 163.2, 1, 163.4, 0, 171.6, 0, 171.8, 1, 179.2, 1, 179.4, 0, 187.6, 0, 187.8, 1, 195.2, 1, 195.4, 0, 203.6, 0, 203.8, 1, 211.2, 1, 211.4, 0, 219.6, 0, 219.8, 1, 227.2, 1, 227.4, 0, 235.6, 0, 235.8, 1, 243.2, 1, 243.4, 0, 251.6, 0, 251.8, 1, 256, 1)
BD3 d3_src 0 V = {vdd} * pwl(v(code), -1, 0, 7.6, 0, 7.8, 1, 23.2, 1, 23.4, 0, 39.6, 0, 39.8, 1, 55.2, 1, 55.4, 0, 71.6, 0, 71.8, 1, 87.2, 1, 87.4, 0, 103.6, 0, 103.8, 1, 119.2, 1, 119.4, 0, 135.6, 0, 135.8, 1, 151.2, 1, 151.4, 0, 167.6, 0, 167.8, 1, 183.2, 1, 183.4, 0, 199.6, 0, 199.8, 1, 215.2, 1, 215.4, 0, 231.6, 0, 231.8, 1, 247.2, 1, 247.4, 0, 256, 0)
BDB3 db3_src 0 V = {vdd} * pwl(v(code), -1, 1, 7.2, 1, 7.4, 0, 23.6, 0, 23.8, 1, 39.2, 1, 39.4, 0, 55.6, 0, 55.8, 1, 71.2, 1, 71.4, 0, 87.6, 0, 87.8, 1, 103.2, 1, 103.4, 0, 119.6, 0, 119.8, 1, 135.2, 1, 135.4, 0, 151.6, 0, 151.8, 1, 167.2, 1, 167.4, 0, 183.6, 0, 183.8, 1, 199.2, 1, 199.4, 0, 215.6, 0, 215.8, 1, 231.2, 1, 231.4, 0, 247.6, 0, 247.8, 1, 256, 1)
BD4 d4_src 0 V = {vdd} * pwl(v(code), -1, 0, 127.6, 0, 127.8, 1, 256, 1)
BDB4 db4_src 0 V = {vdd} * pwl(v(code), -1, 1, 127.2, 1, 127.4, 0, 256, 0)
BD5 d5_src 0 V = {vdd} * pwl(v(code), -1, 0, 15.6, 0, 15.8, 1, 47.2, 1, 47.4, 0, 79.6, 0, 79.8, 1, 111.2, 1, 111.4, 0, 143.6, 0, 143.8, 1, 175.2, 1, 175.4, 0, 207.6, 0, 207.8, 1, 239.2, 1, 239.4, 0, 256, 0)
BDB5 db5_src 0 V = {vdd} * pwl(v(code), -1, 1, 15.2, 1, 15.4, 0, 47.6, 0, 47.8, 1, 79.2, 1, 79.4, 0, 111.6, 0, 111.8, 1, 143.2, 1, 143.4, 0, 175.6, 0, 175.8, 1, 207.2, 1, 207.4, 0, 239.6, 0, 239.8, 1, 256, 1)
BD6 d6_src 0 V = {vdd} * pwl(v(code), -1, 0, 31.6, 0, 31.8, 1, 95.2, 1, 95.4, 0, 159.6, 0, 159.8, 1, 223.2, 1, 223.4, 0, 256, 0)
BDB6 db6_src 0 V = {vdd} * pwl(v(code), -1, 1, 31.2, 1, 31.4, 0, 95.6, 0, 95.8, 1, 159.2, 1, 159.4, 0, 223.6, 0, 223.8, 1, 256, 1)
BD7 d7_src 0 V = {vdd} * pwl(v(code), -1, 0, 63.6, 0, 63.8, 1, 191.2, 1, 191.4, 0, 256, 0)
BDB7 db7_src 0 V = {vdd} * pwl(v(code), -1, 1, 63.2, 1, 63.4, 0, 191.6, 0, 191.8, 1, 256, 1)
BREAD read 0 V = pwl(v(code), 0, 0, 1, 1, 2, 3, 3, 2, 4, 6, 5, 7, 6, 5, 7, 4, 8, 12, 9, 13, 10, 15, 11, 14, 12, 10, 13, 11, 14, 9, 15, 8, 16, 40, 17, 41, 18, 43, 19, 42, 20, 46, 21, 47, 22, 45, 23, 44, 24, 36, 25, 37, 26, 39, 27, 38, 28, 34, 29, 35, 30, 33, 31, 32, 32, 96, 33, 97, 34, 99, 35, 98, 36, 102, 37, 103, 38, 101, 39, 100, 40, 108, 41, 109, 42, 111, 43, 110, 44, 106, 45, 107, 46, 105, 47, 104, 48, 72, 49, 73, 50, 75, 51, 74, 52, 78, 53, 79, 54, 77, 55, 76, 56, 68, 57, 69, 58, 71, 59, 70, 60, 66, 61, 67, 62, 65, 63, 64, 64, 192, 65, 193, 66, 195, 67, 194, 68, 198, 69, 199, 70, 197, 71, 196, 72, 204, 73, 205, 74, 207, 75, 206, 76, 202, 77, 203, 78, 201, 79, 200, 80, 232, 81, 233, 82, 235, 83, 234, 84, 238, 85, 239, 86, 237, 87, 236, 88, 228, 89, 229, 90, 231, 91, 230, 92, 226, 93, 227, 94, 225, 95, 224, 96, 160, 97, 161, 98, 163, 99, 162, 100, 166, 101, 167, 102, 165, 103, 164, 104, 172, 105, 173, 106, 175, 107, 174, 108, 170, 109, 171, 110, 169, 111, 168, 112, 136, 113, 137, 114, 139, 115, 138, 116, 142, 117, 143, 118, 141, 119, 140, 120, 132, 121, 133, 122, 135, 123, 134, 124, 130, 125, 131, 126, 129, 127, 128, 128, 144, 129, 145, 130, 147, 131, 146, 132, 150, 133, 151, 134, 149, 135, 148, 136, 156, 137, 157, 138, 159, 139, 158, 140, 154, 141, 155, 142, 153, 143, 152, 144, 184, 145, 185, 146, 187, 147, 186, 148, 190, 149, 191, 150, 189, 151, 188, 152, 180, 153, 181, 154, 183, 155, 182, 156, 178, 157, 179, 158, 177, 159, 176, 160, 240, 161, 241, 162, 243, 163, 242, 164, 246, 165, 247, 166, 245, 167, 244, 168, 252, 169, 253, 170, 255, 171, 254, 172, 250, 173, 251, 174, 249, 175, 248, 176, 216, 177, 217, 178, 219, 179, 218, 180, 222, 181, 223, 182, 221, 183, 220, 184, 212, 185, 213, 186, 215, 187, 214, 188, 210, 189, 211, 190, 209, 191, 208, 192, 80, 193, 81, 194, 83, 195, 82, 196, 86, 197, 87, 198, 85, 199, 84, 200, 92, 201, 93, 202, 95, 203, 94, 204, 90, 205, 91, 206, 89, 207, 88, 208, 120, 209, 121, 210, 123, 211, 122, 212, 126, 213, 127, 214, 125, 215, 124, 216, 116, 217, 117, 218, 119, 219, 118, 220, 114, 221, 115, 222, 113, 223, 112, 224, 48, 225, 49, 226, 51, 227, 50, 228, 54, 229, 55, 230, 53, 231, 52, 232, 60, 233, 61, 234, 63, 235, 62, 236, 58, 237, 59, 238, 57, 239, 56, 240, 24, 241, 25, 242, 27, 243, 26, 244, 30, 245, 31, 246, 29, 247, 28, 248, 20, 249, 21, 250, 23, 251, 22, 252, 18, 253, 19, 254, 17, 255, 16)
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

* powered up, output switch closed
VEN en_src 0 {vdd}
VENB enb_src 0 0
VSW sw_src 0 {vdd}
VSWB swb_src 0 0
XREN en_src en 0 rppd w=0.5u l=2u b=0 m=1
XRENB enb_src enb 0 rppd w=0.5u l=2u b=0 m=1
XRSW sw_src sw 0 rppd w=0.5u l=2u b=0 m=1
XRSWB swb_src swb 0 rppd w=0.5u l=2u b=0 m=1

XDUT avdd 0 vrefh vrefl d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0
+ en enb sw swb swb vout bgood pulvid_dac

* 20 pF load
XCL vout 0 cap_cmim w=115.5u l=115.5u m=1

* more Newton iterations before gmin stepping, at the first point and at each code step
* A tighter tolerance than the other benches: at 1e-4 some taps settle 0.2 mV off, 0.05 LSB of DNL.
.options klu itl1=500 itl2=100 srcsteps=100 reltol=1e-6

.control
* every code in turn, read at TAP and at VOUT
set wr_singlescale
set wr_vecnames
dc VCODE 0 255 0.5
let vtap = v(xdut.xpath.tap)
let vout = v(vout)
let code = v(read)
wrdata linearity_path.txt code vtap vout
.endc
.end
