| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 |  | fC |  |  |  | not measured |
| Input-referred threshold offset before trim (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Calibration finished after reset release | at most 100 |  | us |  |  |  | not measured |
