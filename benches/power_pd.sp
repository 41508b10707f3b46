pulvid power-down current

.include power_pd_circuit.spice
.end
