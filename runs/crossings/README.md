# crossings

Recorded by `make crossings` at commit e06a277, 2026-12-22 02:13 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/crossings/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 18.952 | mV/fC | ss_cold_passives_low | 12.969 | 18.952 | missed on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.58269 | us | ff_hot_passives_high | 0.45384 | 0.58269 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 54.367 | mV | ss_cold_passives_low | 54.367 | 72.233 | met on the schematic |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 73.397 | deg | ss_cold | 73.397 | 90.815 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 53.553 | deg | ff_hot_low_supply | 53.553 | 56.864 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 49.284 | deg | ss_cold_passives_low | 49.284 | 56.878 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 20.326 | us | ff_hot_passives_high | 20.026 | 20.326 | met on the schematic |
