CSA output mirror headroom
==========================

Failing case
------------

With a W/L 2/2 PMOS mirror at the top of the folded cascode, the
mirror input node D2 sat at 0.51 V at tt. The cascode M7 below it was
left with 35 mV of drain-source voltage against a Vdsat of 88 mV, so it
was in triode, and the fold sources had only 40 mV of margin at
ss_cold.

Cause
-----

The long PMOS devices of the kit need a gate-source voltage near
1.3 V at 3 uA, and D2 is VDD less that voltage. The fold sources were
sized for a Vdsat of 0.39 V to keep their noise low, which pushed the
fold nodes up to 0.45 V at the same time.

Fix
---

The mirror is W/L 8/1, which puts D2 at 0.71 V at tt and 0.56 V at
ss_cold. The fold sources are W/L 28/4 at a Vdsat near 0.18 V with a
7 kohm res_high_po in each source, so they keep their low noise with
less headroom. The smallest saturation margin is now 40 mV (M6 at
ff_hot).
