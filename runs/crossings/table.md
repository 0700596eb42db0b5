| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 19.424 | mV/fC | ss_cold_passives_low | 12.689 | 19.424 | missed on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.57044 | us | ff_hot_passives_high | 0.43006 | 0.57044 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 56.21 | mV | ss_cold_passives_low | 56.21 | 74.591 | met on the schematic |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 87.532 | deg | ss_cold | 87.532 | 97.283 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 72.719 | deg | ff_hot_low_supply | 72.719 | 74.8 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 49.149 | deg | ss_cold_passives_low | 49.149 | 56.763 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 42.761 | us | ff_hot_passives_high | 42.008 | 42.761 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.58467 | us | ff_hot_passives_high | 0.46245 | 0.58467 | met on the schematic |
| Damping of the compensator's slow loop, least damped pole pair of the CSA output's response to a current at IN | at least 0.7 |  |  |  |  |  | not measured |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 | 115.22 | us | ss_cold_passives_low leak=0 | 42.008 | 115.22 | missed on the schematic |
| Front end settled after the supply ramp, worst mismatch sample | at most 50 | 142.48 | us | ff_hot_low_supply sample 12 | 42.006 | 142.48 | missed on the schematic |
