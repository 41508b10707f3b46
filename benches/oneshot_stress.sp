pulvid one-shot through 120 code edges, typed out by benches/oneshot_stress.py

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* bit 0 toggles 120 times, 0.4 to 0.53 us apart at uneven spacings, so that the trips fall at many
* phases of the solver's steps; 1 ns edges through a 1.2 kohm driver and 100 fF of route
VD0 d0_src 0 PWL(0 0 5e-07 0 5.01e-07 {dvdd} 9.104e-07 {dvdd} 9.114e-07 0 1.3312e-06 0 1.3322e-06 {dvdd} 1.7624e-06 {dvdd} 1.7634e-06 0 2.204e-06 0 2.205e-06 {dvdd} 2.656e-06 {dvdd} 2.657e-06 0 3.1014e-06 0 3.1024e-06 {dvdd} 3.5572e-06 {dvdd} 3.5582e-06 0 4.0234e-06 0 4.0244e-06 {dvdd} 4.5e-06 {dvdd} 4.501e-06 0 4.987e-06 0 4.988e-06 {dvdd} 5.4674e-06 {dvdd} 5.4684e-06 0 5.9582e-06 0 5.9592e-06 {dvdd} 6.4594e-06 {dvdd} 6.4604e-06 0 6.971e-06 0 6.972e-06 {dvdd} 7.493e-06 {dvdd} 7.494e-06 0 7.9124e-06 0 7.9134e-06 {dvdd} 8.3252e-06 {dvdd} 8.3262e-06 0 8.7484e-06 0 8.7494e-06 {dvdd} 9.182e-06 {dvdd} 9.183e-06 0 9.626e-06 0 9.627e-06 {dvdd} 1.00804e-05 {dvdd} 1.00814e-05 0 1.05282e-05 0 1.05292e-05 {dvdd} 1.09864e-05 {dvdd} 1.09874e-05 0 1.1455e-05 0 1.1456e-05 {dvdd} 1.1934e-05 {dvdd} 1.1935e-05 0 1.24234e-05 0 1.24244e-05 {dvdd} 1.29232e-05 {dvdd} 1.29242e-05 0 1.34164e-05 0 1.34174e-05 {dvdd} 1.392e-05 {dvdd} 1.3921e-05 0 1.4434e-05 0 1.4435e-05 {dvdd} 1.48454e-05 {dvdd} 1.48464e-05 0 1.52672e-05 0 1.52682e-05 {dvdd} 1.56824e-05 {dvdd} 1.56834e-05 0 1.6108e-05 0 1.6109e-05 {dvdd} 1.6544e-05 {dvdd} 1.6545e-05 0 1.69904e-05 0 1.69914e-05 {dvdd} 1.74472e-05 {dvdd} 1.74482e-05 0 1.79144e-05 0 1.79154e-05 {dvdd} 1.8375e-05 {dvdd} 1.8376e-05 0 1.8846e-05 0 1.8847e-05 {dvdd} 1.93274e-05 {dvdd} 1.93284e-05 0 1.98192e-05 0 1.98202e-05 {dvdd} 2.03214e-05 {dvdd} 2.03224e-05 0 2.0817e-05 0 2.0818e-05 {dvdd} 2.1323e-05 {dvdd} 2.1324e-05 0 2.18394e-05 0 2.18404e-05 {dvdd} 2.22532e-05 {dvdd} 2.22542e-05 0 2.26774e-05 0 2.26784e-05 {dvdd} 2.3112e-05 {dvdd} 2.3113e-05 0 2.354e-05 0 2.3541e-05 {dvdd} 2.39784e-05 {dvdd} 2.39794e-05 0 2.44272e-05 0 2.44282e-05 {dvdd} 2.48864e-05 {dvdd} 2.48874e-05 0 2.5356e-05 0 2.5357e-05 {dvdd} 2.5819e-05 {dvdd} 2.582e-05 0 2.62924e-05 0 2.62934e-05 {dvdd} 2.67762e-05 {dvdd} 2.67772e-05 0 2.72704e-05 0 2.72714e-05 {dvdd} 2.7775e-05 {dvdd} 2.7776e-05 0 2.829e-05 0 2.8291e-05 {dvdd} 2.87984e-05 {dvdd} 2.87994e-05 0 2.92042e-05 0 2.92052e-05 {dvdd} 2.96204e-05 {dvdd} 2.96214e-05 0 3.0047e-05 0 3.0048e-05 {dvdd} 3.0484e-05 {dvdd} 3.0485e-05 0 3.09144e-05 0 3.09154e-05 {dvdd} 3.13552e-05 {dvdd} 3.13562e-05 0 3.18064e-05 0 3.18074e-05 {dvdd} 3.2268e-05 {dvdd} 3.2269e-05 0 3.274e-05 0 3.2741e-05 {dvdd} 3.32224e-05 {dvdd} 3.32234e-05 0 3.36982e-05 0 3.36992e-05 {dvdd} 3.41844e-05 {dvdd} 3.41854e-05 0 3.4681e-05 0 3.4682e-05 {dvdd} 3.5188e-05 {dvdd} 3.5189e-05 0 3.57054e-05 0 3.57064e-05 {dvdd} 3.62162e-05 {dvdd} 3.62172e-05 0 3.66244e-05 0 3.66254e-05 {dvdd} 3.7043e-05 {dvdd} 3.7044e-05 0 3.7472e-05 0 3.7473e-05 {dvdd} 3.79114e-05 {dvdd} 3.79124e-05 0 3.83612e-05 0 3.83622e-05 {dvdd} 3.88044e-05 {dvdd} 3.88054e-05 0 3.9258e-05 0 3.9259e-05 {dvdd} 3.9722e-05 {dvdd} 3.9723e-05 0 4.01964e-05 0 4.01974e-05 {dvdd} 4.06812e-05 {dvdd} 4.06822e-05 0 4.11594e-05 0 4.11604e-05 {dvdd} 4.1648e-05 {dvdd} 4.1649e-05 0 4.2147e-05 0 4.2148e-05 {dvdd} 4.26564e-05 {dvdd} 4.26574e-05 0 4.31762e-05 0 4.31772e-05 {dvdd} 4.35934e-05 {dvdd} 4.35944e-05 0 4.4004e-05 0 4.4005e-05 {dvdd} 4.4425e-05 {dvdd} 4.4426e-05 0 4.48564e-05 0 4.48574e-05 {dvdd} 4.52982e-05 {dvdd} 4.52992e-05 0 4.57504e-05 0 4.57514e-05 {dvdd} 4.6196e-05 {dvdd} 4.6197e-05 0 4.6652e-05 0 4.6653e-05 {dvdd} 4.71184e-05 {dvdd} 4.71194e-05 0 4.75952e-05 0 4.75962e-05 {dvdd} 4.80824e-05 {dvdd} 4.80834e-05 0 4.858e-05 0 4.8581e-05 {dvdd} 4.9071e-05 {dvdd} 4.9072e-05 0 4.95724e-05 0 4.95734e-05 {dvdd} 5.00842e-05 {dvdd} 5.00852e-05 0 5.06064e-05 0 5.06074e-05 {dvdd} 5.1026e-05 {dvdd} 5.1027e-05 0 5.1439e-05 0 5.144e-05 {dvdd} 5.18624e-05 {dvdd} 5.18634e-05 0 5.22962e-05 0 5.22972e-05 {dvdd} 5.27404e-05 {dvdd} 5.27414e-05 0 5.3195e-05 0 5.3196e-05 {dvdd} 5.366e-05 {dvdd} 5.3661e-05 0 5.41184e-05 0 5.41194e-05 {dvdd} 5.45872e-05 {dvdd} 5.45882e-05 0 5.50664e-05 0 5.50674e-05 {dvdd} 5.5556e-05 {dvdd} 5.5557e-05 0)
XRD0 d0_src d0 0 rppd w=0.5u l=2u b=0 m=1
XCWD0 d0 0 cparasitic c=100f

* active, the switch closed by SWEN
VENB enb 0 0
VSW swen_h 0 {vdd}

* bit 0 through its shifter, the other bits at rest with code 0
XLS d0 enb dh0 dhb0 dvdd avdd 0 pulvid_lshift
XCHG dh0 0 0 0 0 0 0 0 dhb0 avdd avdd avdd avdd avdd avdd avdd changeb avdd 0 pulvid_change
XHOLD changeb holdb avdd 0 pulvid_oneshot
XTGN swen_h holdb tgb_h avdd 0 pulvid_nand2
XTGI tgb_h tg_h avdd 0 pulvid_inv

* the output switch's gates and the decoder's share of the bit lines
XCTG tg_h 0 cparasitic c=15f
XCTGB tgb_h 0 cparasitic c=50f
XCDH dh0 0 cparasitic c=30f
XCDHB dhb0 0 cparasitic c=30f

.tran 2n 56.156u 0 20n

* every hold must end: the switch closes for the last time after the last edge
.control
run
let half = v(avdd)[0] / 2
meas tran last_close when v(tg_h)=$&half rise=120
let last_close_us = last_close * 1e6
print last_close_us
.endc
.end
