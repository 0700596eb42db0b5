# calib-20-seeds-ff_hot

Recorded by `make mc CORNER=ff_hot` at commit e1d5da2, 2026-12-22 07:43 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/mc-ff_hot/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 | 0.14216 | fC | ff_hot sample 12 | 0.00023568 | 0.14216 | met on the schematic |
| Input-referred threshold offset before trim (reported) | no limit | 0.67968 | fC | ff_hot sample 1 | 0.24172 | 1.9231 | measured on the schematic (stretch) |
| Calibration finished after reset release | at most 100 | 81.506 | us | ff_hot sample 1 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 | 0.051219 | fC | ff_hot sample 2 | 0.0043509 | 0.051219 | met on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.077065 | fC | ff_hot leak=10n | 0.076402 | 0.077065 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ff_hot leak=0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.025528 | fC | ff_hot leak=0 | 0.01786 | 0.025528 | met on the schematic |
