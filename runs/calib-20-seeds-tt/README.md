# calib-20-seeds-tt

Recorded by `make mc CORNER=tt` at commit e1d5da2, 2026-12-22 07:26 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/mc-tt/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 | 0.16506 | fC | tt sample 9 | 0.0081325 | 0.16506 | met on the schematic |
| Input-referred threshold offset before trim (reported) | no limit | 0.070407 | fC | tt sample 1 | 0.022311 | 1.4457 | measured on the schematic (stretch) |
| Calibration finished after reset release | at most 100 | 81.506 | us | tt sample 2 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 | 0.041888 | fC | tt sample 2 | 0.0030967 | 0.041888 | met on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.058959 | fC | tt leak=10n | 0.058489 | 0.058959 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | tt leak=0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.021133 | fC | tt leak=0 | 0.01745 | 0.021133 | met on the schematic |
