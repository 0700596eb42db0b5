CSA tail reduced in reset
=========================

Failing case
------------

The rebuilt CSA keeps its tail (44 uA) 27% below the two folds (28 uA
each), which leaves no second state with nominal devices but little
margin against a pair that steers its whole tail to one side while the
reset and the compensator's acquisition force the output. A first
measure halved the tail while RST was high, through a 55 kohm resistor
(R3) switched in by M20. In that version the output branches rose to
about 17 uA during reset, the PMOS load node D2 collapsed onto the
fold node, and the CSA's offset in reset moved by several millivolts.
The compensator acquired its current against that offset and the CSA
output ran to a rail after the release (startup at tt, schematic, on
the working tree before e7f47f6). Shorting the load resistors in reset
as well left a 125 mV step at the release.

Cause
-----

The fold sinks do not follow the tail, so every microampere taken from
the tail in reset appears in the output branches, and the CSA in reset
is a different amplifier from the CSA in operation. The compensator
then sees a reset offset that disappears at the release.

Fix
---

The tail is the same in reset and in operation. A clamp on both fold
nodes (M30 to M36 in ``csa``) carries about 2 nA in operation and sinks
the tail's excess before a cascode can cut off, so a pair driven to one
side still returns to balance. ``calib`` over 10 mismatch samples at tt
gives a figure on every sample, including samples 6 and 9 that held the
first cut in its second state.
