# Argrim pixel readout channel

Argrim reads one pixel of a hybrid CdZnTe gamma camera in SKY130. The detector anode connects to IN through a bump pad. Collected electrons pull charge out of IN, the charge-sensitive amplifier turns it into a step of Q/Cf on a 100 fF feedback capacitor, and a CR-RC shaper turns the step into a positive pulse on the baseline VBL, peaking about 0.5 us after the charge arrives. A comparator raises HIT while the pulse is above VTH, and a peak detector holds the pulse height on PKD_OUT until PKD_RST clears it. Detector leakage of up to 10 nA is sourced by a Krummenacher compensator, whose hold node servoes the compensating source so that the CSA output hardly moves with leakage.

Each pixel calibrates its own threshold at power-up. While CAL is high the comparator compares the shaper output with VBL instead of VTH, and the calibration logic searches the 5-bit trim code that puts the comparator's trip point on the pixel's own baseline. After calibration the threshold is VTH with the offset of the comparator and of the shaper baseline removed.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | single supply |
| IN | analog in | about 0.65 V | detector anode, through the bump pad |
| TEST | analog in | 0 to VDD | a falling step of dV injects 20 fF times dV of electrons |
| IREF | current in | 1 uA into the pin | reference current for every bias |
| VBL | analog in | 0.8 V | baseline reference, shared by the array, no DC load; the comparator's 0.5 pF reference node is switched onto it while CAL is high |
| VTH | analog in | VBL plus the threshold | threshold reference, shared by the array, no DC load; about 0.5 pF of the comparator's reference node is switched onto it when CAL falls |
| CLK | digital in | 1 MHz | calibration clock |
| RSTN | digital in | low in reset | holds the front end in reset through power-up; its rising edge starts calibration |
| PKD_RST | digital in | high to reset | clears the peak detector |
| HIT | digital out | | high while the shaper output is above the threshold |
| PKD_OUT | analog out | | held peak, buffered, drives a 2 pF column line |
| CAL_DONE | digital out | | high once calibration has finished |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| Detector capacitance | 1 pF |
| Detector leakage | 0 to 10 nA |
| Input charge | 1 to 30 fC of electrons |
| Pixel pitch | 300 um |

## Power-up and calibration

Hold RSTN low while the supply ramps, and keep it low until the supply and IREF have settled. The logic holds the front end in reset (its internal RST) from the moment RSTN falls until 32 CLK cycles after RSTN rises. While RST is high the CSA is reset and the compensator acquires the detector leakage, and the logic holds the trim code at 16 (the centre) with CAL low. Release RSTN away from a rising CLK edge. The calibration then runs as follows, one CLK cycle a step:

| Cycle after release | Action |
|---|---|
| 1 to 32 | the front end stays in reset while the compensator finishes acquiring the leakage |
| 33 to 64 | the logic waits while the CSA leaves reset and the shaper baseline settles |
| 65 | CAL is set: the comparator reference switches to VBL and the half unit is added |
| 65 to 80 | five bits are decided from the MSB down, three cycles a bit: the trial code is set, HIT passes the two-flop synchroniser, and the bit is kept or cleared |
| 81 | CAL is cleared |
| 82 | CAL_DONE is set and the logic idles until the next reset |

With a 1 MHz clock CAL_DONE rises 81.5 us after the release (specification limit 100 us). CLK must run while RSTN is high, because the reset is released by counting its edges.

RSTN has no minimum low time. A pulse of any length, down to a few nanoseconds between two CLK edges, sets the internal reset at once, clears CAL_DONE and the trim code, and restarts the sequence above from its rising edge, so the channel is calibrated again 81.5 us after the pulse ends. The compensator keeps the leakage that it holds through such a reset. The `rstn_pulse` bench checks this with a 0.2 us pulse after calibration.

Hold PKD_RST high through power-up and calibration, and pulse it before every event whose peak you read, because the peak detector otherwise keeps the largest excursion since its last reset. A pulse of 1 us clears a 30 fC peak: 1 us into the reset PKD_OUT lies within 0.54 mV of its level at the end of a 2 us reset (`pkd_lin` at tt, ss_cold and ff_hot at e0eefa5, schematic, figure `reset_30fc_mv`). During reset PKD_OUT follows the shaper baseline, and within 1 us after PKD_RST falls it settles at the zero-signal tracking level, within 1 mV of its level in reset at every corner (`channel` in the sign-off run at 09af3e3, schematic). Under mismatch the level in reset can differ from the tracking level by several millivolts, so take the zero-signal level after the release, not during reset, and start events at least 1 us after it.

## Performance

<!-- results begin -->
These tables were written by `doc/results.py` from the `signoff run` of each configuration at commit 09af3e3.

Whole channel (`signoff/argrim.toml`): schematic netlists of every leaf cell, with the comparator core extracted from its layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (every corner) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Equivalent noise charge, 1 pF detector, 3 nA leakage, from .noise on the transistors | at most 250 | 2567.6 | e- | ff_hot | 2422.3 | 2567.6 | missed on the schematic |
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.332 | mV/fC | ff_hot | 14.084 | 17.332 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.55546 | us | ss_cold | 0.47501 | 0.55546 | met on the schematic |
| CSA output DC shift as leakage steps from 0 to 10 nA | at most 150 | 4.6318 | mV | ss_cold | 4.1824 | 4.6318 | met on the schematic |
| Charge gain change as leakage steps from 0 to 10 nA | at most 5 | 0.26083 | % | ff_hot | 0.076183 | 0.26083 | met on the schematic |
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 |  | fC |  |  |  | not measured |
| Input-referred threshold offset before trim (reported) | no limit |  | fC |  |  |  | not measured (stretch) |
| Calibration finished after reset release | at most 100 |  | us |  |  |  | not measured |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 62.347 | mV | tt | 62.347 | 62.967 | met on the schematic |
| Supply power, idle after calibration | at most 160 | 143.37 | uW | tt | 143.37 | 143.37 | met on the schematic |
| Peak-detector output, largest deviation from the straight line over 1 to 30 fC, in % of the 30 fC output | at most 1 | 0.41275 | % | tt | 0.41275 | 0.41275 | met on the schematic (stretch) |
| Equivalent noise charge under the binding conditions, stretch | at most 220 | 2567.6 | e- | ff_hot | 2422.3 | 2567.6 | missed on the schematic (stretch) |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 73.397 | deg | ss_cold | 73.397 | 91.519 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 53.088 | deg | ff_hot | 53.088 | 56.864 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 50.916 | deg | ff_hot | 50.916 | 55.324 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 20.068 | us | ff_hot | 20.026 | 20.068 | met on the schematic |
| Verilog-A model against the transistors, shaper peak amplitude at 10 fC | at most 5 | 3.1792 | % | tt | 3.0987 | 3.1792 | met on the schematic |
| Self-checking bench of the calibration logic around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 4.385 | ns | tt | 4.385 | 4.385 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.158 | ns | tt | 0.158 | 0.158 | met |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 |  | fC |  |  |  | not measured |

Comparator core (`signoff/comparator.toml`): extracted from its layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV), on the extracted core | at least 50 | 62.343 | mV | tt | 62.343 | 62.963 | met |
| Extra comparator output edges over slow and fast input crossings, VTH from VBL + 20 mV to 1.25 V through 10 kohm, on the extracted core | at most 0 | 0 |  | tt | 0 | 0 | met |
<!-- results end -->

## Plots

The plots below are drawn by `doc/plots.py` from the same sign-off run as the tables, from the schematic netlists (with the comparator core extracted).

![Shaper output for 10 fC at three corners](plots/shaper_pulse.png)

![Output noise density at the shaper output](plots/noise_spectrum.png)

![Comparator trip point against trim code](plots/trim_transfer.png)

The drawn comparator core is shown below, drawn by `doc/layout_plot.py` from the GDS that `make layout` writes from the layout script of commit c032e4c.

![Comparator core layout](plots/comparator_layout.png)

## Limitations

Every figure that misses its limit is listed with its reason in `signoff/pending`, which CI prints on every run. Each CAL edge moves about 0.5 pF times (VTH - VBL) of charge (22 fC at a 45 mV threshold) between VTH and VBL in every pixel, which the periphery's drivers must absorb across the array. That exchange is not simulated for an array. The equivalent noise charge is the largest of these: the DC feedback transconductor of the high-pass stage and the attenuated transconductors of the integrator add far more noise than the plan allowed, and their redesign is open.
