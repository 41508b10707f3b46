pulvid power-down current with light node shunts

.include power_pd_circuit.spice

* Every node gets 10 Tohm to ground in place of the 1 Tohm of the [spice] options, so that the
* shunts draw a tenth of the current that they draw in the other benches. With 100 Tohm the operating
* point at typical and -40 C did not finish in 5 minutes.
.options rshunt=1e13
.end
