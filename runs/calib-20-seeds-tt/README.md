# calib-20-seeds-tt

Recorded by `make mc CORNER=tt` at commit 3fd418d, 2026-12-21 21:02 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/mc-tt/spec` and collected every run's printed figures into `figures.csv`. The netlists were: .

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 |  | fC |  |  |  | not measured |
| Input-referred threshold offset before trim (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Calibration finished after reset release | at most 100 |  | us |  |  |  | not measured |

Runs that gave no value:

- `calib` at `tt_sample_6`: Error: HIT does not rise during the ramp from 0.000115 s to 0.000135 s
- `calib` at `tt_sample_9`: Error: HIT does not rise during the ramp from 0.000115 s to 0.000135 s
