| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Eye height at the bus | at least 40 | 219.15 | mV | ss_cold | 219.15 | 245.34 | met on the schematic |
| Residual offset, worst sample | at most 12 | 13.5 | mV | tt sample 2 | 1.5 | 13.5 | missed on the schematic |
| Voltage margin | at least 0 | -3 | mV | ss | -3 | 104 | missed on the schematic |
| Setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| Offset sigma (reported) | no limit | 11.275 | mV | tt, sigma of 3 samples | 11.275 | 11.275 | measured on the schematic (stretch) |
