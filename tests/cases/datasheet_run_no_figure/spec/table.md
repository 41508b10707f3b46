| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|DNL\| over all codes | at most 0.5 | 0.3 | LSB | slow_cold | 0.1 | 0.3 | met on the schematic |
| \|DNL\| stretch goal | at most 0.2 | 0.3 | LSB | slow_cold | 0.1 | 0.3 | missed on the schematic (stretch) |
| phase margin | at least 50 |  | deg |  |  |  | not measured |
| mid-code error, 3 sigma | at least -6, at most 6 | 5.5 | mV | slow_cold, 3sigma of 30 samples | -4.5 | 5.5 | met on the schematic |
| model against the transistors | at most 0.3 |  | LSB |  |  |  | not measured |
| DVDD leakage, reported | no limit | 5 | nA | typical | 5 | 80 | measured on the schematic (stretch) |
| decode errors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
