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

Note that the idle input device loses its channel charge at every
reset edge, because its source is lifted to VDD. In the channel bench at
tt, VBL rises by 18.8 mV for about 8 ns when PKD_RST falls and drops by
12.8 mV for about 13 ns when it rises, about 4.6 fC each time. vsh
moves by +17.6 mV and -9.1 mV at the same edges, below the 45 mV
threshold. On a VBL line shared by the array the same charge from every
pixel gives a step of similar size that decays with 10 kohm times the
line capacitance, so this coupling must be reduced before the array is
built. Shrinking MT1R to W/L 0.42/1 cut the VBL kick to 1.8 mV in a
scratch bench, but the reset level fell to 0.63 V and the reset error
at ss_cold grew to 15 mV.
