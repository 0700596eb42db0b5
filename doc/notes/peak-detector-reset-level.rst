Peak detector reset level following vsh
=======================================

Failing case
------------

The channel bench with no leakage checks PKD_OUT 1 us after PKD_RST
rises at 150 us against its level at 97 us, during the long power-up
reset. The reset error was -4.96 mV at tt and -5.13 mV at ff_hot,
against a limit of 5 mV.

Cause
-----

During reset the tracking OTA still compared HOLD with IN, so HOLD
settled about 37 mV below vsh. Eleven microseconds after the 10 fC
event at 140 us the shaper tail was still about 5 mV below its
baseline, and the reset level moved with it.

Fix
---

A second input device (MT1R, the same W/L 4/1 as MT1) has its gate on
VBL. Two switches in the tail (MWI, MWR, W/L 2/0.5) hand the tail
current from MT1 to MT1R while RST is high, and an inverter made of two
W/L 0.42/0.5 devices drives MWI. The source of whichever input device
is idle is lifted to VDD by a small pfet (MUI, MUR), so that device is
firmly off and its source is never left to leakage in an operating
point. During reset the loop compares HOLD with VBL against the 0.5 uA
sink, so the reset level sits about 38 mV below VBL and does not depend
on vsh. VBL still sees only a gate.

The channel bench with no leakage now gives the reset errors below.

==========  ================
Corner      Reset error
==========  ================
tt          0.006 mV
ss_cold     0.009 mV
ff_hot      0.006 mV
==========  ================

The source switching of this fix kicked VBL at every PKD_RST edge. The
note peak-detector-reset-edge-kick.rst gives the numbers and the drain
switching that replaced it.
