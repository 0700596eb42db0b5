Trim DAC switches too far from a well tap
=========================================

Failing case
------------

With one n-tap line at the left end of each DAC column, Magic's full rules reported
174 LU.3 errors ("P-diff distance to N-tap must be < 15.0um"). KLayout's deck passed.

Cause
-----

Each DAC slot is a 20 um long unit pfet followed by its two steering switches. The
only tap line sat beside the sources of the long devices, so the switch diffusions
were about 22 um from it.

Fix
---

A second tap line runs down each column between the switches and the select bus.
It is kept in local interconnect because the select lines cross it in metal 1, and
it is fed from VDD at the top of the column.
