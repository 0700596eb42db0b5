# supply-dip

Recorded by `make supply-dip` at commit 7a42f2e, 2026-12-23 07:22 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/supply-dip/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
