Comparator reference select at high thresholds
==============================================

The comparator compares IN with the node ``ref`` on the gate of the
pair device XM7. A select in the core connects ``ref`` to VTH while
CAL is low, and to VBL while CAL is high, when the half unit of the
trim DAC is steered as well. VTH and VBL come from the array periphery
through 10 kohm.

Failing case
------------

The first select was one nfet on each side (XM27 from VTH with gate
CALN, XM28 from VBL with gate CAL, W/L 1/0.15), and nothing but the
gate of XM7 and the switch diffusions loaded ``ref``. The threshold
bench (``bench/threshold.sp``) ramps IN through 10 kohm at 2 mV/us, as
near the top of a pulse that just crosses the threshold, and then with
a 300 mV/us edge each way. Run on the core of fd3bae7 at ss_cold
(ss, 1.7 V, 0 C), it gave:

=============================  ================  ==========
Threshold bench, ss_cold       Extracted core    Schematic
=============================  ================  ==========
Extra edges at VTH = 1.05 V    4                 4
Extra edges at VTH = 1.25 V    0                 4
Trip at VTH = 1.25 V (mV)      -50.6             -40.1
``threshold.extra_edges``      4                 8
=============================  ================  ==========

Four extra edges at one level mean that HIT toggled three times at
each of the two slow crossings. The 50.6 mV error is 3.5 fC at
14.65 mV/fC. At 0.82 V and 0.845 V the trip lay 2.9 mV above VTH
with no extra edge, which is the comparator's own offset.

The same deck with ``ref`` probed (extracted core, ss_cold) showed
the node swinging from 14.4 mV below to 15.3 mV above VTH on the slow
ramps at VTH = 1.05 V. At VTH = 1.25 V it rested at 1.203 V, 46.8 mV
low, and fell to 60 mV low as IN crossed.

Cause
-----

With its gate at VDD, the nfet can pass a level only up to VDD less
its threshold, which the body effect raises as the level rises. At
ss_cold the switch is in weak inversion above about 1 V, and at 1.25 V
its current falls to the leakage of the node, so ``ref`` stops short
of VTH. When IN crosses, XM7's gate-source capacitance couples the
move of the pair's source into ``ref``. The weak switch returned the
node over microseconds, faster than a 2 mV/us input, so the
comparator switched back and forth.

Fix
---

Each side of the select is now a complementary switch. A pfet of
W/L 1/0.15 is placed beside each nfet (XM41 from VTH with gate CAL,
XM42 from VBL with gate CALN), driven by the CAL inverter that the
core already has. At VTH = 1.25 V the pfet has 1.25 V of gate drive
where the nfet has almost none. The cal select behaves as before.

``ref`` is held by a gate capacitor to VSS, XM43, an nfet_01v8 of
W/L 8/8 with two fingers (about 0.5 pF). On the schematic at ss_cold,
the pfets alone still let the 300 mV/us edges move ``ref`` by up to
1.9 mV, and the capacitor brings that down to 0.3 mV. A MIM would be
the usual choice, but the router's metal 4 spines cross every row of
the core and its metal 3 tracks fill the channels between the rows,
so there is no free area for the plates. The gate capacitor works
because ``ref`` never falls below VBL (0.8 V), so its channel is
always inverted. The fix adds no static current, and the channel's
idle power at tt stays at 145.31 uW.

In the layout, the two pfets sit in the first row beside the inverter
pfets under one well, and XM43 sits to the right of the degeneration
resistors in the input pair row. The core grows from 61.49 x 112.00 um
to 61.49 x 112.05 um.

After the fix, the threshold bench on the extracted core gives the
figures below (sign-off run of signoff/comparator.toml at 09af3e3):

==========  =========================  ==========================
Corner      ``threshold.extra_edges``  Largest trip error (mV)
==========  =========================  ==========================
tt          0                          1.48
ss_cold     0                          3.96
ff_hot      0                          0.08
==========  =========================  ==========================

With ``ref`` probed at ss_cold, the node now rests at VTH at every
level and moves by at most 0.6 mV on any ramp. The trip error is the
comparator's own offset, which calibration trims, and it moves by
about 1 mV from VTH = 0.82 V to 1.25 V at ss_cold. The trim range on
the extracted core is 62.3 mV at tt, 62.5 mV at ss_cold and 63.0 mV
at ff_hot.
