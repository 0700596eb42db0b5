Peak detector buffer headroom at 1.7 V
======================================

Failing case
------------

At ss_cold a 30 fC event took HOLD to 1.296 V, but PKD_OUT stopped at
1.208 V. The held step was 17% low.

Cause
-----

The buffer mirror diode (W/L 4/2 at 1.5 uA) held the drain of the
input device on the diode side near 0.70 V. Its source followed HOLD
down by one Vgs to about 0.67 V, which left 30 mV across the device.

Fix
---

The buffer pair is now W/L 2/2, so that it runs at a larger Vgs and
its source sits lower, and the mirror is W/L 16/2, which lowers the
diode voltage. The 30 fC held step is 1.0% low at ss_cold.
