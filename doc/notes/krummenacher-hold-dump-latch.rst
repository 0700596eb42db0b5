Compensator latched by a hold-current dump
==========================================

Failing case
------------

To raise the slow loop's damping, M2 of the Krummenacher pair was split
and one half dumped its current to VDD instead of onto the hold node H.
With the CSA output high, the CSA latched at the rail (startup at tt,
schematic, on the working tree before e7f47f6).

Cause
-----

With the output high the dump device pulled the tail node above H, so
M2 conducted backwards into H, raised it, and cut the compensating
current further. The loop's sign reversed.

Fix
---

The split was dropped. The damping comes from the 8 pF hold capacitor,
its series resistor R1 and the moderately inverted compensating device
M9 (``stab``, zeta_slow at 0, 3 and 10 nA).
