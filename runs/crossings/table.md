| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 18.963 | mV/fC | ss_cold_passives_low | 12.972 | 18.963 | missed on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.58239 | us | ff_hot_passives_high | 0.45411 | 0.58239 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 |  | mV |  |  |  | not measured |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 73.398 | deg | ss_cold | 73.398 | 90.82 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 53.545 | deg | ff_hot_low_supply | 53.545 | 56.851 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 57.555 | deg | ss_cold_passives_low | 57.555 | 63.957 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 20.326 | us | ff_hot_passives_high | 20.029 | 20.326 | met on the schematic |
