Trim DAC current moved with the corner
======================================

Failing case
------------

The first comparator set its DAC unit current with width ratios. The IB diode was
one nfet of W/L 4/4 and the DAC reference one nfet of W/L 1/4, and the unit bias
diode was one pfet of W/L 3.78/20 with nf=9 against units of W/L 0.42/20. The trim
bench (trip point at every code, DC operating points) gave these figures:

========== ============ ========= ========================
Corner     Unit current LSB       Range, smaller end
========== ============ ========= ========================
ss_cold    17.1 nA      3.28 mV   49.0 mV
tt         20.1 nA      3.81 mV   56.9 mV
ff_hot     23.3 nA      4.47 mV   66.7 mV
========== ============ ========= ========================

At ss_cold the range is below the specification's 50 mV. A second try with 1 um
fingers on every nfet (IB diode W/L 5/4 with nf=5, reference W/L 1/4) still gave
3.59, 4.00 and 4.48 mV.

Cause
-----

The LSB over the unit current stayed within about 1% at all three corners, so the pair
and the degeneration were not the problem. The kit scales each device's corner
threshold shift with the W and L of the whole instance (for pfet_01v8 the shift is
multiplied by 0.028 x 7/W + 0.972), so a current ratio set by width, or by nf on
one instance, is not the same at ss and at ff. The reference over the IB diode
current moved from 0.188 to 0.215 between ss_cold and ff_hot, and the unit over
the pfet diode current from 0.957 to 1.039.

Fix
---

Every ratio in the DAC bias is now a count of identical instances. The IB diode is
five nfets of W/L 1/4, the DAC reference is a sixth one, and the pfet diode is nine
instances of the unit device itself. The LSB is now 3.86, 4.00 and 4.21 mV and the
smaller end of the range 57.7, 59.7 and 62.8 mV at ss_cold, tt and ff_hot. The tail
and the output pull-down keep width ratios, because the LSB depends only weakly on
their currents.
