| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA output DC shift as leakage steps from 0 to 10 nA | at most 150 | 1292.5 | mV | ff_hot | 647.91 | 1292.5 | missed on the schematic |
| Charge gain change as leakage steps from 0 to 10 nA | at most 5 | 100.17 | % | ff_hot | 93.688 | 100.17 | missed on the schematic |
| CSA output DC shift as leakage steps from 3 to 10 nA in operation, largest over 1.4 to 1.8 ms after the step | at most 150 | 1297.4 | mV | ff_hot | 642.78 | 1297.4 | missed on the schematic |
| Charge gain change as leakage steps from 3 to 10 nA in operation, 10 fC before the step and 1.8 ms after it | at most 5 | 100.11 | % | ff_hot | 80.989 | 100.11 | missed on the schematic |
| CSA output DC shift as leakage falls from 10 nA to 0 in operation, largest over 1.4 to 1.8 ms after the fall | at most 150 | 671.51 | mV | ss_cold | 597.57 | 671.51 | missed on the schematic |
| Charge gain change as leakage falls from 10 nA to 0 in operation, 10 fC before the fall and 1.8 ms after it | at most 5 | 100.05 | % | ss_cold | 100.03 | 100.05 | missed on the schematic |
