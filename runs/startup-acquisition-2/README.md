# startup-acquisition-2

Recorded by `make acquisition ATTEMPT=startup-acquisition-2` at commit 690ef75, 2026-12-22 06:29 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/startup-acquisition-2/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 |  | us |  |  |  | not measured |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 |  | us |  |  |  | not measured |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.11526 | fC | ss_cold leak=0.0 | 0.063398 | 0.11526 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0.0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.10508 | fC | ff_hot leak=0.0 | 0.001851 | 0.10508 | missed on the schematic |

Runs that gave no value:

- `startup` at `ss_cold_leak_0.0`: Error: vcsa settles at 0.2576 V, outside its working range 0.5 to 0.9 V
