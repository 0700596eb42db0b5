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

Hold RSTN low while the supply ramps, and keep it low until the supply and IREF have settled. The logic holds the front end in reset (its internal RST) from the moment RSTN falls until 32 CLK cycles after RSTN rises. In the reset that follows power-up the compensator first presets its hold node with the CSA reset and then acquires the detector leakage with the CSA's feedback open, and the logic holds the trim code at 16 (the centre) with CAL low. Release RSTN away from a rising CLK edge. The calibration then runs as follows, one CLK cycle a step:

| Cycle after release | Action |
|---|---|
| 1 to 32 | the front end stays in reset while the compensator finishes acquiring the leakage |
| 33 to 64 | the logic waits while the CSA leaves reset and the shaper baseline settles |
| 65 | CAL is set: the comparator reference switches to VBL and the half unit is added |
| 65 to 80 | five bits are decided from the MSB down, three cycles a bit: the trial code is set, HIT passes the two-flop synchroniser, and the bit is kept or cleared |
| 81 | CAL is cleared |
| 82 | CAL_DONE is set and the logic idles until the next reset |

With a 1 MHz clock CAL_DONE rises 81.5 us after the release (specification limit 100 us; `calib` in the sign-off run at 1a96e86, schematic). CLK must run while RSTN is high, because the reset is released by counting its edges. The trim code cancels the offset at the supply and temperature of its calibration, and the logic does not track either. Pulse RSTN to calibrate again after the supply or the temperature has moved since the last calibration.

RSTN has no minimum low time. A pulse of any length, down to a few nanoseconds between two CLK edges, sets the internal reset at once, clears CAL_DONE and the trim code, and restarts the sequence above from its rising edge, so the channel is calibrated again 81.5 us after the pulse ends. The compensator keeps the leakage that it holds through such a reset. With a 0.2 us pulse after calibration, CAL_DONE falls within 4 ns, the reset lasts 31.5 us, the second calibration ends 81.5 us after the pulse on the same trim code, and the CSA output returns within 0.52 mV of its level before the pulse at every corner (`rstn_pulse` in the sign-off run at 1a96e86, schematic).

The compensator acquires the leakage only in the reset that follows power-up. A preset that ends 13 to 17 us after the supply ramp starts (tt 15.2, ss_cold 17.3 and ff_hot 13.2 us, `startup` with the preset pulse saved, run outside CI at fcaaca6 on the schematic) sets its hold node to the zero-leakage level, and a servo then settles the compensating current with the CSA's feedback open until the front end's reset first ends. Later resets reset the CSA alone. With 3 or 10 nA the front end is settled within 43.0 us of the start of the supply ramp at every corner, but with no leakage the acquisition rings and takes up to 72.2 us (`startup` at 0, 3 and 10 nA in the sign-off run at 1a96e86, schematic), so the output can still move by more than 5 mV some 30 us after the earliest release. Where the ringing stands at the release decides how far the hold node is left from its level, and the pair then corrects it slowly: in the `supply_dip` deck at ff_hot with no leakage the CSA output sits at 0.57 V from 60 us until the dip at 300 us, 30 mV below the 0.60 V that it reaches 1.5 ms after the dip (waveforms of that deck, run outside CI at 7a42f2e on the schematic). With RSTN released 50 us after the ramp, as in the `calib` bench, the shaper baseline moves by at most 0.023 fC during the search at 0, 3 and 10 nA at every corner (sign-off run at 1a96e86).

A dip of the supply below 1.7 V does not run the acquisition again. The compensator takes the leakage back through its clamps instead, as after a step of the leakage (see Leakage changes), and the logic calibrates again when RSTN rises. With RSTN held low through a dip to 1.0 V for 20 us and released 50 us after the supply returns, and 10 nA of leakage, the CSA output is back within 9.9 mV of its level before the dip 0.6 ms after the front end's reset ends, and the 10 fC gain within 0.2% of its value before the dip, at tt, ss_cold and ff_hot. With no leakage the slow loop is slowest: at tt and ss_cold, 1.4 ms after the release, the output is within 10.5 mV and the gain within 0.6%; at ff_hot the output had not reached its level before the dip (see above), so 1.4 ms after the release it lies 27 mV from the level that it had before the dip, and the 10 fC gain before the dip, taken while the output was 30 mV low, is 4.0% below the gain after it (`make supply-dip`, `runs/supply-dip` at 7a42f2e, schematic). No power-down is needed.

Hold PKD_RST high through power-up and calibration, and pulse it before every event whose peak you read, because the peak detector otherwise keeps the largest excursion since its last reset. A pulse of 1 us clears a 30 fC peak: 1 us into the reset PKD_OUT lies within 0.38 mV of its level at the end of a 2 us reset (`pkd_lin` at tt, ss_cold and ff_hot, `signoff sim` outside CI at ab752d7, schematic, figure `reset_30fc_mv`). During reset PKD_OUT follows the shaper baseline, and within 1 us after PKD_RST falls it settles at the zero-signal tracking level, within 0.9 mV of its level in reset at every corner (`channel` in the sign-off run at 1a96e86, schematic). Under mismatch the level in reset can differ from the tracking level by several millivolts, so take the zero-signal level after the release, not during reset, and start events at least 1 us after it.

## Performance

<!-- results begin -->
These tables were written by `doc/results.py` from the `signoff run` of each configuration at commit 1a96e86.

Whole channel (`signoff/argrim.toml`): schematic netlists of every leaf cell, with the comparator core extracted from its layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (typical) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole channel from power-up: calibrates, hits above threshold only, holds and resets the peak (every corner) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Equivalent noise charge, 1 pF detector, 3 nA leakage, from .noise on the transistors | at most 250 | 2596.3 | e- | ff_hot | 2395.2 | 2596.3 | missed on the schematic |
| Charge gain at the shaper output, 15 mV/fC +-20% | at least 12, at most 18 | 17.064 | mV/fC | ff_hot | 14.417 | 17.064 | met on the schematic |
| Peaking time at the shaper output, 0.5 us +-25% | at least 0.375, at most 0.625 | 0.45707 | us | ff_hot | 0.45707 | 0.5288 | met on the schematic |
| CSA output DC shift as leakage steps from 0 to 10 nA | at most 150 | 3.0796 | mV | ff_hot | 1.2516 | 3.0796 | met on the schematic |
| Charge gain change as leakage steps from 0 to 10 nA | at most 5 | 0.28043 | % | ff_hot | 0.24471 | 0.28043 | met on the schematic |
| Input-referred threshold offset after calibration, worst seed, extracted comparator core | at most 0.3 | 0.14041 | fC | ff_hot sample 6 | 0.002152 | 0.14041 | met on the schematic |
| Input-referred threshold offset before trim (reported) | no limit | 0.23516 | fC | tt sample 1 | 0.040844 | 1.4777 | measured on the schematic (stretch) |
| Calibration finished after reset release | at most 100 | 81.506 | us | ss_cold sample 3 | 81.506 | 81.506 | met on the schematic |
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV) | at least 50 | 64.446 | mV | tt | 64.446 | 64.908 | met on the schematic |
| Supply power, idle after calibration | at most 160 | 158.27 | uW | tt | 158.27 | 158.27 | met on the schematic |
| Peak-detector output, largest deviation from the straight line over 1 to 30 fC, in % of the 30 fC output | at most 1 | 1.4737 | % | tt | 1.4737 | 1.4737 | missed on the schematic (stretch) |
| Equivalent noise charge under the binding conditions, stretch | at most 220 | 2596.3 | e- | ff_hot | 2395.2 | 2596.3 | missed on the schematic (stretch) |
| Phase margin of the charge amplifier loop with the 1 pF detector | at least 45 | 87.532 | deg | ss_cold | 87.532 | 97.289 | met on the schematic |
| Phase margin of the shaper's high-pass amplifier loop | at least 45 | 72.689 | deg | ff_hot | 72.689 | 74.8 | met on the schematic |
| Phase margin of the peak detector's tracking loop | at least 45 | 50.795 | deg | ff_hot | 50.795 | 55.194 | met on the schematic |
| From the supply ramp to bias currents within 5% and CSA output and shaper baseline within 5 mV of their final values | at most 50 | 42.971 | us | ff_hot | 42.008 | 42.971 | met on the schematic |
| Verilog-A model against the transistors, shaper peak amplitude at 10 fC | at most 5 | 2.3771 | % | ss_cold | 0.92265 | 2.3771 | met on the schematic |
| Self-checking bench of the calibration logic around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 4.38 | ns | tt | 4.38 | 4.38 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.161 | ns | tt | 0.161 | 0.161 | met |
| Shaper baseline drift between the MSB decision and the threshold ramps, a fifth of the offset limit | at most 0.06 | 0.040994 | fC | ff_hot sample 3 | 0.00072296 | 0.040994 | met on the schematic |
| Noise of the front end without the shaper (detector leakage, compensator, CSA, bias), the sum of the plan's lines | at most 232 | 241.91 | e- | ff_hot | 229.03 | 241.91 | missed on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.56443 | us | ss_cold | 0.46706 | 0.56443 | met on the schematic |
| Damping of the compensator's slow loop, least damped pole pair of the CSA output's response to a current at IN | at least 0.7 | 1.1068 |  | ff_hot leak=10n | 1.1068 | 4.0902 | met on the schematic |
| Front end settled after the supply ramp, at 0, 3 and 10 nA of detector leakage | at most 50 | 72.176 | us | ss_cold leak=0 | 42.008 | 72.176 | missed on the schematic |
| Front end settled after the supply ramp, worst mismatch sample | at most 50 | 141.47 | us | ff_hot sample 12 | 42.007 | 141.47 | missed on the schematic |
| Threshold offset after calibration at 0, 3 and 10 nA of detector leakage | at most 0.3 | 0.11821 | fC | ss_cold leak=0 | 0.0040799 | 0.11821 | met on the schematic |
| Calibration finished after reset release, at 0, 3 and 10 nA of detector leakage | at most 100 | 81.506 | us | ss_cold leak=0 | 81.506 | 81.506 | met on the schematic |
| Shaper baseline drift between the MSB decision and the threshold ramps, at 0, 3 and 10 nA of detector leakage | at most 0.06 | 0.022954 | fC | ff_hot leak=0 | 0.00011835 | 0.022954 | met on the schematic |
| A 0.2 us RSTN pulse after calibration clears CAL_DONE, recalibrates within 100 us to within 1 LSB, and leaves the CSA output within 5 mV | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Comparator hits within 390 us of a 30 fC event at VTH = VBL + 45 mV, code 16, while the CSA returns | at least 1, at most 1 | 1 |  | tt leak=0 | 1 | 1 | met on the schematic |
| CSA output DC shift as leakage steps from 3 to 10 nA in operation, largest over 1.4 to 1.8 ms after the step | at most 150 | 7.6317 | mV | ff_hot | 5.6864 | 7.6317 | met on the schematic |
| Charge gain change as leakage steps from 3 to 10 nA in operation, 10 fC before the step and 1.8 ms after it | at most 5 | 0.174 | % | tt | 0.14841 | 0.174 | met on the schematic |
| CSA output DC shift as leakage falls from 10 nA to 0 in operation, largest over 1.4 to 1.8 ms after the fall | at most 150 | 3.7971 | mV | ff_hot | 2.3368 | 3.7971 | met on the schematic |
| Charge gain change as leakage falls from 10 nA to 0 in operation, 10 fC before the fall and 1.8 ms after it | at most 5 | 1.4016 | % | ss_cold | 0.88974 | 1.4016 | met on the schematic |

Whole channel at slow transistors, 1.7 V and 70 C and at fast transistors, 1.9 V and 0 C (`signoff/argrim_crossings.toml`): netlists as for the whole channel.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge gain at the shaper output, 10 fC | at least 12, at most 18 | 17.902 | mV/fC | ff_cold | 13.84 | 17.902 | met on the schematic |
| Peaking time at the shaper output, 10 fC | at least 0.375, at most 0.625 | 0.39904 | us | ff_cold | 0.39904 | 0.59247 | met on the schematic |
| Peaking time at the shaper output, 1 fC | at least 0.375, at most 0.625 | 0.37927 | us | ff_cold | 0.37927 | 0.57373 | met on the schematic |
| Peaking time at the shaper output, 30 fC | at least 0.375, at most 0.625 | 0.61725 | us | ss_hot | 0.41689 | 0.61725 | met on the schematic |

Comparator core (`signoff/comparator.toml`): extracted from its layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trim DAC range at the comparator input, the smaller of its two ends (covers at least +-50 mV), on the extracted core | at least 50 | 64.444 | mV | tt | 64.444 | 64.906 | met |
| Extra comparator output edges over slow and fast input crossings, VTH from VBL + 20 mV to 1.25 V through 10 kohm, on the extracted core | at most 0 | 0 |  | tt | 0 | 0 | met |
<!-- results end -->

## Plots

The plots below are drawn by `doc/plots.py` from the same sign-off run as the tables, from the schematic netlists (with the comparator core extracted).

![Shaper output for 10 fC at three corners](plots/shaper_pulse.png)

![Output noise density at the shaper output](plots/noise_spectrum.png)

![Comparator trip point against trim code](plots/trim_transfer.png)

The drawn comparator core is shown below, drawn by `doc/layout_plot.py` from the GDS that `make layout` writes from the layout script of commit c032e4c.

![Comparator core layout](plots/comparator_layout.png)

## Return after large events

The compensator's pair returns at most half its tail from IN (0.90, 0.78 and 1.02 nA at tt, ss_cold and ff_hot, from the operating point of the `tran` deck, run outside CI at fcaaca6 on the schematic), so a large event leaves the CSA output high for tens of microseconds, and its slow loop then undershoots the baseline. For 30 fC at VTH = VBL + 45 mV the comparator gives exactly one HIT at 0, 3 and 10 nA at every corner (`hits` in the sign-off run at 1a96e86, schematic).

| Corner | CSA step (mV) | Back to 10% of the step, 0 / 3 / 10 nA (us) | Undershoot, 0 / 3 / 10 nA (mV) |
|---|---|---|---|
| tt | 308 | 66 / 56 / 47 | 4.2 / 18.9 / 31.8 |
| ss_cold | 279 | 74 / 62 / 54 | 3.9 / 17.7 / 29.2 |
| ff_hot | 348 | 59 / 51 / 43 | 4.6 / 19.9 / 34.3 |

## Leakage changes

The compensator follows a change of the detector leakage in operation. A step of a few nanoamperes is faster than the hold node can follow on the pair's tail, so the CSA output moves until a clamp onto IN takes the difference, 0.55 to 0.70 V above IN for a rise and 0.44 to 0.58 V below it for a fall (waveforms of the `leak` deck with IN saved, at tt, ss_cold and ff_hot, run outside CI at fcaaca6 on the schematic). The clamp holds IN at virtual ground, and its current drives the hold node until the compensating source carries the new leakage. The CSA output then returns to its baseline on the pair. Pulses that arrive while the CSA output is away from its baseline were not simulated.

The table gives the CSA output's largest distance from its level before the step over 1.4 to 1.8 ms after it, and the change of the 10 fC gain between a pulse before the step and one 1.8 ms after it (`leak` in the sign-off run at 1a96e86, schematic).

| Step | Shift, tt / ss_cold / ff_hot (mV) | Gain change, tt / ss_cold / ff_hot (%) |
|---|---|---|
| 0 to 10 nA | 2.3 / 1.3 / 3.1 | 0.25 / 0.24 / 0.28 |
| 3 to 10 nA | 6.9 / 5.7 / 7.6 | 0.17 / 0.16 / 0.15 |
| 10 nA to 0 | 3.5 / 2.3 / 3.8 | 0.89 / 1.40 / 0.97 |

## Limitations

Every figure that misses its limit is listed with its reason in `signoff/pending`, which CI prints on every run. Each CAL edge moves about 0.5 pF times (VTH - VBL) of charge (22 fC at a 45 mV threshold) between VTH and VBL in every pixel, which the periphery's drivers must absorb across the array. That exchange is not simulated for an array. The equivalent noise charge is the largest of these: the DC feedback transconductor of the high-pass stage and the attenuated transconductors of the integrator add far more noise than the plan allowed, and their redesign is open. The front end without the shaper meets its budget at tt and ss_cold and is 4% over it at ff_hot, in the CSA and the compensator (`noise` in the sign-off run at 1a96e86, schematic). Because the compensator's pair is linear over only about 70 mV of the CSA output, small pulses decay faster than large ones, and the gain at 1 fC is about 8% below the gain at 10 fC (`tran` in the same run). The offset after calibration in the tables comes from transient runs, in which the devices are silent, so it leaves out noise: with the present noise at the shaper output, 5.7, 5.2 and 6.4 mV rms at tt, ss_cold and ff_hot (the ENC row times the 1 fC gain of the noise bench, same run), more than one trim step of about 4.3 mV (`trim`, same run), the decisions near the trip point are set by noise, and a chip's calibrated offset is not expected to hold 0.3 fC until the ENC row is met. The shaper's time constants move with C times T, 28% above tt at slow transistors, 1.7 V and 70 C and 19% below at fast transistors, 1.9 V and 0 C (the kit's MIM capacitance at its high and low corners times the absolute temperature), so the peaking time of 1 to 30 fC, timed from the centre of the injected charge, spans 0.379 to 0.617 us over the crossings of the operating range, 1.1% and 1.2% inside the ends of its limits (`runs/peaking-crossings` at 104ee96, schematic). At slow transistors with the passives at their low corner (0 C, 1.7 V), a crossing that the kit's corners do not pair, the gain is 19.4 mV/fC against 18 (`runs/crossings` at 7a42f2e, schematic).
