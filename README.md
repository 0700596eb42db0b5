# Argrim

Argrim is a self-calibrating pixel readout channel for hybrid CdZnTe gamma cameras, in SKY130 at 1.7 to 1.9 V and 0 to 70 C, to be tiled at 300 um pitch. Each pixel has a charge-sensitive amplifier whose DC feedback is a Krummenacher leakage compensator, a CR-RC shaper with a 0.5 us peaking time, a threshold comparator with a per-pixel 5-bit trim DAC, and a peak detector. At power-up a successive-approximation search over the trim code cancels the comparator's threshold offset against the pixel's own baseline.

```
          TEST --||-- Cinj
                   |
 detector ---- IN -+--[ csa ]-- vcsa --[ shaper_hp ]-- vhp --[ shaper_int ]-- vsh --+--[ comparator + trim DAC ]-- HIT
 1 pF + leakage    |     |                 CR, x1.5            RC, gm-C, x2.85      |         ^ VTH, or VBL in cal
                   +--[ krummenacher ]--+                                            +--[ peak_detector ]-- PKD_OUT
 IREF --[ bias ]-- every block                                           PKD_RST --+
 CLK, RSTN, HIT --[ sar_cal (SystemVerilog, d_cosim) ]-- trim[4:0], cal, RST, CAL_DONE
```

## Blocks

| Cell | Function |
|---|---|
| krummenacher | DC feedback of the CSA (a Krummenacher pair with a 0.90 nA tail at tt) and source of the detector leakage, whose compensating device is driven from an integrating hold node, with the leakage acquired while the front end is in reset and clamps onto IN that drive the hold node through a step of the leakage |
| csa | folded-cascode charge amplifier with a PMOS input pair (400/0.18), resistively degenerated fold sinks and loads, a fold-node clamp against a second state, Cf = 100 fF, injection capacitor, and filtered reference and bias lines |
| shaper_hp | CR high-pass with a gain of 1.5 and a gm-C feedback element |
| shaper_int | RC low-pass as a gm-C integrator with a gain of 2.85, baseline held at VBL |
| comparator | continuous-time two-stage comparator, complementary cal select onto a held reference node, 31 trim units and a half unit |
| peak_detector | OTA and pfet charging device onto a MIM hold capacitor, reset sinks that fade after the release, and a unity-gain output buffer |
| bias | mirrors from IREF for every block, with the shared gate lines filtered well below 1 kHz outside reset |
| sar_cal | calibration logic in SystemVerilog, co-simulated through ngspice d_cosim with Verilator; it also holds the front end's reset 32 cycles after RSTN rises |

The leaves are xschem schematics in `xschem/`. `netlist/argrim_afe.spice` joins them with the estimated wire loads, and `netlist/argrim_channel.spice` adds the calibration logic and the standard cells that carry its signals.

## Results

The rows below are the specification's limits as `signoff run` judged them. A row whose status is not met stands in `signoff/pending` with its reason. The datasheet in `doc/datasheet.md` has the pins, the power-up sequence and the plots. The offsets after calibration come from transient runs, in which the devices are silent; with the present shaper noise a chip's calibrated offset is set by that noise, as the datasheet's Limitations explain.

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

### Noise by block

The noise bench prints each block's share of the ENC, grouped by instance, so that the plan's noise table can be checked line by line. The front end without the shaper is also a row of the project's own configuration (`front_end_noise`, at most 232 e-).

<!-- noise begin -->
Written by `doc/results.py` from the noise bench of the `signoff run` at commit 1a96e86 (schematic netlists, comparator core extracted), in e- rms at the input, each beside its line of the plan.

| Block | tt | line | ss_cold | line | ff_hot | line |
|---|---|---|---|---|---|---|
| detector leakage, 3 nA shot | 130 | 134 | 135 | 142 | 129 | 126 |
| krummenacher | 140 | 141 | 139 | 149 | 143 | 132 |
| csa | 128 | 118 | 120 | 104 | 143 | 138 |
| bias and references | 28 | 25 | 25 | 21 | 33 | 30 |
| front end without the shaper | 232 | 229 | 229 | 232 | 242 | 231 |
| shaper_hp | 2183 | 45 | 2187 | 43 | 2341 | 48 |
| shaper_int | 972 | 54 | 940 | 52 | 1086 | 55 |
| comparator and peak detector | 20 | 20 | 18 | 20 | 23 | 21 |
| total (ENC) | 2404 | 240 | 2395 | 242 | 2596 | 243 |
<!-- noise end -->

## Use

You need the tools of this machine's image (xschem, ngspice 45 with its Verilator support, Magic, netgen, KLayout, OpenVAF, Icarus Verilog and the OpenROAD flow scripts) and Python 3 with numpy, scipy, pytest and matplotlib. You also need `signoff`, the sign-off command, which the project uses and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the design is not signed off.

Set up a fresh machine and run the whole channel at the typical corner:

    python3 -m pip install numpy scipy pytest matplotlib && make channel

Pass the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    python3 -m pip install numpy scipy pytest matplotlib && make test

`make` netlists the leaf schematics into `build/xschem`, builds the calibration logic for d_cosim into `build/rtl` and draws the comparator core into `build/layout`. Each bench runs alone at one corner through `signoff sim`, for example `make tran CORNER=ss_cold`. The benches are `channel`, `tran`, `noise`, `leak`, `calib`, `trim`, `threshold`, `power`, `stab`, `startup`, `rstn_pulse`, `hits`, `pkd_lin`, `model` and `logic`, and `TEMP`, `SEED` and `SAMPLES` can be given where they apply. Results land in `build/sim/BENCH-CORNER/`.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the comparator core with Magic (`layout/comparator.tcl`) |
| `make flow` | places and routes `sar_cal` with the stock OpenROAD flow (`flow/run.sh`) |
| `make model-check` | checks the Verilog-A model against known answers, then against the transistors |
| `make mc CORNER=tt` | runs the calibration over 20 mismatch seeds (`SAMPLES`, or one `SEED`) and records it in `runs/` |
| `make crossings` | runs the shortest benches at the crossings of the specification's ranges and records them in `runs/crossings` |
| `make peaking-crossings` | runs `tran` at the twelve crossings of tt, ss and ff with 1.7 and 1.9 V and 0 and 70 C and records it in `runs/peaking-crossings` |
| `make supply-dip` | runs the front end through a supply dip to 1.0 V at 0 and 10 nA and records it in `runs/supply-dip` |
| `make datasheet` | redraws the plots, the results tables and the layout picture from the last sign-off runs and the drawn core |

The leak deck simulates three 2 ms runs of the front end and is the longest single deck: 287 s from start to end at tt within a CI run at bae2140, on one ngspice thread while the other benches ran. The startup deck simulates 200 us from the supply ramp: four runs at tt, one after another on one ngspice thread, took 198 s of CPU in all, timed with `/usr/bin/time` around `signoff sim` at commit b061b18 while other simulations ran on the machine. The calib and channel decks each took 40 s of CPU at tt at commit 290f277. A whole `.ci/run` took 20 minutes on 8 cores, on a clean clone of commit 1a96e86 with an empty HOME and nothing else running (30 minutes at ff1ea15 while `make crossings` ran on three more threads). The 60 start-up runs of the mismatch row take the largest share.

The symbols in `xschem/*.sym` were made from the schematics by `make symbols` (xschem's make_symbol). The results tables in this file and in `doc/datasheet.md` are written by `doc/results.py`, the plots by `doc/plots.py`, and the layout picture by `doc/layout_plot.py` (run with `$PYTHON_EXE`, which has the klayout module).

## Documents

`doc/datasheet.md` is the datasheet. `doc/design_review.rst` keeps the review table of the plan and of the faults found in design, each with the bench or run that covers it. `doc/notes/` holds a short note for each design failure met on the way, with its cause and fix.
