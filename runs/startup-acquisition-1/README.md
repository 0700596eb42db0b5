# startup-acquisition-1

Recorded by `make acquisition ATTEMPT=startup-acquisition-1` at commit feea71a, 2026-12-22 06:18 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/startup-acquisition-1/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 |  | us |  |  |  | not measured |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 |  | us |  |  |  | not measured |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 |  | fC |  |  |  | not measured |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 |  | us |  |  |  | not measured |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 |  | fC |  |  |  | not measured |

Runs that gave no value:

- `calib` at `ff_hot_leak_10n`: Error: the 10 fC detector pulse gives 3.42 mV/fC, below 6 mV/fC: the pulse is missing, inverted or far too small
- `startup` at `ff_hot_leak_0.0`: Error: vcsa settles at 0.4682 V, outside its working range 0.5 to 0.9 V
- `startup` at `ff_hot_leak_10n`: Error: vcsa settles at 1.9 V, outside its working range 0.5 to 0.9 V
- `startup` at `ff_hot_leak_3n`: Error: vcsa settles at 1.623 V, outside its working range 0.5 to 0.9 V
- `startup` at `ss_cold_leak_10n`: Error: vcsa settles at 1.017 V, outside its working range 0.5 to 0.9 V
- `startup` at `ss_cold_leak_3n`: Error: vcsa settles at 0.3892 V, outside its working range 0.5 to 0.9 V
- `startup` at `tt_leak_10n`: Error: vcsa settles at 1.182 V, outside its working range 0.5 to 0.9 V
- `startup` at `tt_leak_3n`: Error: the signal has not settled within 0.005 of 0.8046 by the end of the run
