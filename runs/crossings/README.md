# crossings

Recorded by `make crossings` at commit ecb94e7, 2026-12-22 23:48 UTC, with `meas/record.py`, which copied the tables beside this one from `build/sim/crossings/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 19.383 | mV/fC | ss_cold_passives_low | 12.707 | 19.383 | missed on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.56337 | us | ff_hot_passives_high | 0.43819 | 0.56337 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 54.367 | mV | ss_cold_passives_low | 54.367 | 72.233 | met on the schematic |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 88.554 | deg | ss_cold | 88.554 | 97.436 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 72.59 | deg | ff_hot_low_supply | 72.59 | 74.584 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 49.399 | deg | ss_cold_passives_low | 49.399 | 56.956 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 42.741 | us | ff_hot_passives_high | 42.008 | 42.741 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.5769 | us | ff_hot_passives_high | 0.47033 | 0.5769 | met on the schematic |
| Damping of the compensator's slow loop, least damped pole pair of the CSA output's response to a current at IN | at least 0.7 | 1.0678 |  | ff_hot_low_supply leak=10n | 1.0678 | 4.0448 | met on the schematic |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 | 123.45 | us | ss_cold_passives_low leak=0 | 42.008 | 123.45 | missed on the schematic |
| Front end settled after the supply ramp, worst mismatch sample | at most 50 | 142.77 | us | ff_hot_low_supply sample 12 | 42.006 | 142.77 | missed on the schematic |
