Compensator hold node preset
============================

Failing case
------------

The hold node H was first preset during reset by a switch to the
replica diode node VH0, which carries the 2.7 nA tail current. In the
start-up run at tt (10 us supply ramp, RST released at 60 us, no
leakage) VH0 was still at 1.17 V at 59 us against 0.93 V final, and
the CSA output drifted from 0.64 V to 0.73 V in the 60 us after
release.

Cause
-----

At power-up the hold capacitor (3.9 pF to VDD) and the replica gates
start at VDD. A diode at nA currents turns off when its gate is above
the final value, so only the fixed 2.7 nA discharges the node, which
takes milliseconds.

Fix
---

VH0 has 0.5 pF to VSS, so it starts low and its own diode pulls it up
quickly. A follower with a 200 nA tail copies VH0 onto H while RST is
high. A residual 15 mV error at the CSA output after release came from
the replica sink M5, which sat at 0.98 V of drain voltage and carried
6.5% more than the tail M3 at 0.25 V. The cascode M15, with its gate
on VREF like the pair, now holds M5 at the tail voltage. After the fix
the CSA output is within 5 mV of its final value 4.6 us after release
at tt.
