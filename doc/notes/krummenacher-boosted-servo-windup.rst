Boosted servo windup at power-up
================================

Failing case
------------

The first version of the boosted servo ran for the whole reset. In the
start-up run at tt with 3 nA, the CSA output sat up to 0.4 V above its
input from 12 us to 14 us while the CSA came up, and the servo pulled
the hold node H from 1.22 V to 0.65 V against a final value of
0.885 V. At the release (20 us) H was still 0.12 V low, M9 sourced
several tens of nA too much, and the CSA ran to its lower rail.

Cause
-----

The servo integrates the CSA output against VREF at a slew rate of
about 0.2 V/us. Until the CSA works and IN is charged, that error is large
and meaningless, and the integrator winds up. On the way back from
below, the error is bounded by UT/4 across the reset element, so the
recovery ran at only 15 mV/us.

Fix
---

RST rising now starts a preset pulse TMP of about 5 us. During the
pulse the CSA output is shorted to IN by M38, which also charges IN
at power-up, and the follower (1 uA tail) holds H at the zero-leakage
replica voltage VH0. The servo already runs, so its mirror has
settled, but its output is absorbed by the follower and H does not
wind up. The acquisition then starts from VH0 with the CSA at its
working level. At tt and ff_hot this is enough. At ss_cold the CSA
output still leaves the reset 0.12 V above its final value in the
startup bench, so the fix is not complete there.
