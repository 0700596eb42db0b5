| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 |  | us |  |  |  | not measured |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 |  | us |  |  |  | not measured |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.11526 | fC | ss_cold leak=0.0 | 0.063398 | 0.11526 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0.0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.10508 | fC | ff_hot leak=0.0 | 0.001851 | 0.10508 | missed on the schematic |
