# peaking-crossings

Recorded by `make peaking-crossings` at commit 6339f41, 2026-12-23 02:40 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/peaking-crossings/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.913 | mV/fC | ff_1v9_0c | 13.834 | 17.913 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.37961 | us | ff_1v9_0c | 0.37961 | 0.57336 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.3959 | us | ff_1v9_0c | 0.3959 | 0.59702 | met on the schematic |
