Peak detector reset kicking VBL
===============================

Failing case
------------

The first peak detector cleared HOLD through a switch to VBL. After a
10 fC event the 0.25 pF hold capacitor was about 0.15 V above VBL, and
the reset moved VBL by +27 mV in the channel bench. VBL is shared by
the array through 10 kohm, so every pixel would see the kick.

Cause
-----

The held charge (about 37 fC at 10 fC, 110 fC at 30 fC) had no other
path than VBL.

Fix
---

The switch (MR, W/L 0.42/0.5) now connects HOLD to a 0.5 uA sink (MS)
that returns the charge to VSS, and the charging device stays under the
tracking loop during reset. HOLD settles where the loop current equals
the sink current, and VBL carries only gate loads.
