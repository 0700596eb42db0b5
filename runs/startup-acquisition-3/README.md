# startup-acquisition-3

Recorded by `make acquisition ATTEMPT=startup-acquisition-3` at commit e1d5da2, 2026-12-22 07:47 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/startup-acquisition-3/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 70.156 | us | ss_cold leak=0.0 | 42.008 | 70.156 | missed on the schematic |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 | 70.156 | us | ss_cold leak=0.0 | 42.008 | 70.156 | missed on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.11059 | fC | ss_cold leak=3n | 0.058489 | 0.11059 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0.0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.025528 | fC | ff_hot leak=0.0 | 0.00088712 | 0.025528 | met on the schematic |
