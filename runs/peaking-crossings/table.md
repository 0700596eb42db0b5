| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.904 | mV/fC | ff_1v9_0c | 13.838 | 17.904 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.39517 | us | ff_1v9_0c | 0.39517 | 0.59867 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.62346 | us | ss_1v7_70c | 0.4124 | 0.62346 | met on the schematic |
