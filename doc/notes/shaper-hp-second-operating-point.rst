Second operating point of the high-pass stage
=============================================

Failing case
------------

With RST low, the operating point of the stability bench at ss_cold
failed in gmin stepping and in source stepping, and the transient
operating point that ngspice falls back on left FB at 8 mV, TF at
0.10 V and TR at 0.15 V against 0.8 V. Other benches converged only
after source stepping, or landed on a state that drifted for 20 us.

Cause
-----

The hold elements of both taps have their gate one Vgs above FB. When
FB sits near VSS, the element that ties TR to VBL is off as well. TR
then rests where junction leakage puts it, both gates of the feedback
pair are below threshold, the pair carries no current, and nothing
pulls FB back up. This is a valid second DC solution, and with RST low
no reset switch breaks it. Adding a 1 Gohm resistor from each tap to its
source made source stepping converge, which located the fault in
shaper_hp.

Fix
---

A catch device (nfet W/L 0.42/4, gate on the cascode bias VC near
0.8 V) is placed from VBL to TR. It conducts only when TR is more than
one threshold below VC, so it is off in normal operation and TR sees no
extra load. In the dead state it lifts TR, the pair then pulls X down,
and FB rises. The operating point of the tran, noise and stab benches
now converges in dynamic gmin stepping at tt, ss_cold and ff_hot.
