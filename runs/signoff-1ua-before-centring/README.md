# signoff-1ua-before-centring

Recorded by `signoff run signoff/argrim.toml -j 5` at commit 6339f41, 2026-12-23 03:36 UTC, with `meas/record.py`, which copied the tables beside this one from `build/signoff/argrim/spec` and collected every run's printed figures into `figures.csv`. The cells were simulated as: bias schematic; comparator extracted from its layout; csa schematic; krummenacher schematic; peak_detector schematic; shaper_hp schematic; shaper_int schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (every corner) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Equivalent noise charge, 1 pF detector, 3 nA leakage, from .noise on the transistors | at most 250 | 2601.6 | e- | ff_hot | 2400.4 | 2601.6 | missed on the schematic |
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.068 | mV/fC | ff_hot | 14.416 | 17.068 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.4331 | us | ff_hot | 0.4331 | 0.51746 | met on the schematic |
| CSA output DC shift as leakage steps from 0 to 10 nA | at most 150 |  | mV |  |  |  | not measured |
| Charge gain change as leakage steps from 0 to 10 nA | at most 5 |  | % |  |  |  | not measured |
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 | 0.15855 | fC | tt sample 4 | 0.00068154 | 0.15855 | met on the schematic |
| Input-referred threshold offset before trim (reported) | no limit | 0.20119 | fC | tt sample 1 | 0.0077812 | 1.4247 | measured on the schematic (stretch) |
| Calibration finished after reset release | at most 100 | 81.506 | us | ss_cold sample 3 | 81.506 | 81.506 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 62.347 | mV | tt | 62.347 | 62.967 | met on the schematic |
| Supply power, idle after calibration | at most 160 | 159.35 | uW | tt | 159.35 | 159.35 | met on the schematic |
| Peak-detector output, largest deviation from the straight line over 1 to 30 fC, in % of the 30 fC output | at most 1 | 1.4661 | % | tt | 1.4661 | 1.4661 | missed on the schematic (stretch) |
| Equivalent noise charge under the binding conditions, stretch | at most 220 | 2601.6 | e- | ff_hot | 2400.4 | 2601.6 | missed on the schematic (stretch) |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 87.501 | deg | ss_cold | 87.501 | 97.233 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 72.631 | deg | ff_hot | 72.631 | 74.785 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 50.815 | deg | ff_hot | 50.815 | 55.2 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 42.931 | us | ff_hot | 42.008 | 42.931 | met on the schematic |
| Verilog-A model against the transistors, shaper peak amplitude at 10 fC | at most 5 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 4.38 | ns | tt | 4.38 | 4.38 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.161 | ns | tt | 0.161 | 0.161 | met |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 | 0.038536 | fC | ff_hot sample 3 | 0.00047511 | 0.038536 | met on the schematic |
| Noise of the front end without the shaper (detector leakage, compensator, CSA, bias), the sum of the plan's lines | at most 232 | 239.91 | e- | ff_hot | 227.72 | 239.91 | missed on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.44222 | us | ff_hot | 0.44222 | 0.55175 | met on the schematic |
| Damping of the compensator's slow loop, least damped pole pair of the CSA output's response to a current at IN | at least 0.7 |  |  |  |  |  | not measured |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 | 72.166 | us | ss_cold leak=0 | 42.008 | 72.166 | missed on the schematic |
| Front end settled after the supply ramp, worst mismatch sample | at most 50 | 141.47 | us | ff_hot sample 12 | 42.008 | 141.47 | missed on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.097483 | fC | ss_cold leak=0 | 0.033821 | 0.097483 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.020407 | fC | tt leak=0 | 0.0013328 | 0.020407 | met on the schematic |
| A 0.2 us RSTN pulse after calibration clears CAL_DONE, recalibrates within 100 us to within 1 LSB, and leaves the CSA output within 5 mV | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator hits within 390 us of a 30 fC event at VTH = VBL + 45 mV, code 16, while the CSA returns | at least 1, at most 1 | 1 |  | tt leak=0 | 1 | 1 | met on the schematic |
| CSA output DC shift as leakage steps from 3 to 10 nA in operation, largest over 1.4 to 1.8 ms after the step | at most 150 |  | mV |  |  |  | not measured |
| Charge gain change as leakage steps from 3 to 10 nA in operation, 10 fC before the step and 1.8 ms after it | at most 5 |  | % |  |  |  | not measured |
| CSA output DC shift as leakage falls from 10 nA to 0 in operation, largest over 1.4 to 1.8 ms after the fall | at most 150 |  | mV |  |  |  | not measured |
| Charge gain change as leakage falls from 10 nA to 0 in operation, 10 fC before the fall and 1.8 ms after it | at most 5 |  | % |  |  |  | not measured |

Runs that gave no value:

- `leak` at `ss_cold`: Error: the 10 fC pulse before the step gives -0.0728 mV/fC, below 6 mV/fC: the pulse is missing, inverted or far too small
- `stab` at `ss_cold_leak_10n`: Error: the loop gain is 8.39e-09 at the lowest frequency, so it never crosses 1
