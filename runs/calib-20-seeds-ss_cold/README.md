# calib-20-seeds-ss_cold

Recorded by `make mc CORNER=ss_cold` at commit e1d5da2, 2026-12-22 07:35 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/mc-ss_cold/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 | 0.15577 | fC | ss_cold sample 11 | 0.002168 | 0.15577 | met on the schematic |
| Input-referred threshold offset before trim (reported) | no limit | 0.43962 | fC | ss_cold sample 1 | 0.089697 | 1.1218 | measured on the schematic (stretch) |
| Calibration finished after reset release | at most 100 | 81.506 | us | ss_cold sample 2 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 | 0.024961 | fC | ss_cold sample 5 | 0.0003153 | 0.024961 | met on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.11059 | fC | ss_cold leak=3n | 0.10769 | 0.11059 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.012932 | fC | ss_cold leak=0 | 0.00088712 | 0.012932 | met on the schematic |
