# Argrim

Argrim is a self-calibrating pixel readout channel for hybrid CdZnTe gamma cameras, in SKY130 at 1.7 to 1.9 V and 0 to 70 C, to be tiled at 300 um pitch. Each pixel has a charge-sensitive amplifier whose DC feedback is a Krummenacher leakage compensator, a CR-RC shaper with a 0.5 us peaking time, a threshold comparator with a per-pixel 5-bit trim DAC, and a peak detector. At power-up a successive-approximation search over the trim code cancels the comparator's threshold offset against the pixel's own baseline.

```
          TEST --||-- Cinj
                   |
 detector ---- IN -+--[ csa ]-- vcsa --[ shaper_hp ]-- vhp --[ shaper_int ]-- vsh --+--[ comparator + trim DAC ]-- HIT
 1 pF + leakage    |     |                 CR, x1.5            RC, gm-C, x2.85      |         ^ VTH, or VBL in cal
                   +--[ krummenacher ]--+                                            +--[ peak_detector ]-- PKD_OUT
 IREF --[ bias ]-- every block                                           PKD_RST --+
 CLK, RSTN, HIT --[ sar_cal (SystemVerilog, d_cosim) ]-- trim[4:0], cal, CAL_DONE
```

## Blocks

| Cell | Function |
|---|---|
| krummenacher | DC feedback of the CSA and source of the detector leakage, with a hold node that drives the compensating source through DC gain |
| csa | folded-cascode charge amplifier with a PMOS input pair, Cf = 100 fF, injection capacitor and reset switch |
| shaper_hp | CR high-pass with a gain of 1.5 and a gm-C feedback element |
| shaper_int | RC low-pass as a gm-C integrator with a gain of 2.85, baseline held at VBL |
| comparator | continuous-time two-stage comparator, cal select, 31 trim units and a half unit |
| peak_detector | OTA and pfet charging device onto a MIM hold capacitor, reset switch and unity-gain output buffer |
| bias | mirrors from IREF for every block |
| sar_cal | calibration logic in SystemVerilog, co-simulated through ngspice d_cosim with Verilator |

The leaves are xschem schematics in `xschem/`. `netlist/argrim_afe.spice` joins them with the estimated wire loads, and `netlist/argrim_channel.spice` adds the calibration logic and the standard cells that carry its signals.

## Results

The rows below are the specification's limits as `signoff run` judged them. A row whose status is not met stands in `signoff/pending` with its reason. The datasheet in `doc/datasheet.md` has the pins, the power-up sequence and the plots.

<!-- results begin -->
<!-- results end -->

## Use

You need the tools of this machine's image (xschem, ngspice 45 with Verilator support, and `signoff`, the project's sign-off command) and Python 3 with numpy, scipy, pytest and matplotlib. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up a fresh machine and run the whole channel at the typical corner:

    python3 -m pip install numpy scipy pytest matplotlib && make channel

Pass the tests (measurement tests, then `signoff run` on every configuration in `signoff/`):

    python3 -m pip install numpy scipy pytest matplotlib && make test

Each bench runs alone at one corner through `signoff sim`, for example `make tran CORNER=ss_cold`. The benches are `channel`, `tran`, `noise`, `leak`, `calib`, `trim`, `power`, `stab`, `startup` and `pkd_lin`, and `TEMP`, `SEED` and `SAMPLES` can be given where they apply. Results land in `build/sim/BENCH-CORNER/`.
