| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.902 | mV/fC | ff_1v9_0c | 13.84 | 17.902 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.39904 | us | ff_1v9_0c | 0.39904 | 0.59247 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.61725 | us | ss_1v7_70c | 0.41689 | 0.61725 | met on the schematic |
