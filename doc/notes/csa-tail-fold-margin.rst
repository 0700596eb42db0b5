CSA tail and fold current margin
================================

Failing case
------------

The calib bench runs ten mismatch samples (seeds 1 to 10) at each
corner. Five of the thirty failed: tt samples 6 and 9, ff_hot samples
6 and 9 and ss_cold sample 9. In tt sample 6 the shaper output went to
-700 mV at the RST release (60 us), then to the upper rail, and it
decayed only slowly over the next 100 us, so calibration failed.

The fault was already present during reset. A copy of the deck with the
CSA and compensator nodes saved showed the following at 17 us.

==========================  ===============  ===============
Quantity                    tt sample 1      tt sample 6
==========================  ===============  ===============
Tail current (M3)           53.6 uA          55.7 uA
Fold currents (M4, M5)      27.3, 27.4 uA    27.8, 27.9 uA
Fold nodes X1, X2           0.51 V           1.59 V
Tail node                   1.31 V           1.59 V
==========================  ===============  ===============

In sample 6 the CSA never worked. When the preset pulse ended, the
boosted servo saw the CSA output 31 mV above VREF and drove the hold
node H down to 0.14 V. M9 then sourced far more than the leakage, IN
rose to 0.99 V, and the CSA entered the release with no working
operating point.

Cause
-----

The tail was 52 units of the 5/1 bias diode and each fold 28 units of
the 1/4 diode. In the channel at tt this left only about 1 uA between
the tail and the two folds, or 0.6 uA per output branch in sample 1.
The two bias diodes (M10 and M12 in bias) are single small devices, so
their mismatch moves the whole tail, or both folds, by several percent.
When the tail exceeds the sum of the folds, the fold nodes rise to the
tail node, the cascodes turn off and the output stage carries no
current. M3 then drops into triode until its current equals the fold
sum, and that state is stable.

Trial fix
---------

A tail of 46 units of the bias diode was tried. In tt sample 1 it
carries 47.4 uA against folds of 27.2 and 27.4 uA, so each output
branch carries 3.6 uA and the output stage keeps current with a bias
mismatch of more than 15%. The supply current of the CSA is set by the
folds and does not change.

The calib decks were rerun to 90 us with that tail, and the shaper
output was compared with its level at the end of reset.

=======================  =====================  =========================
Run                      Peak after release     At 25 to 30 us after it
=======================  =====================  =========================
tt sample 6              -16.9 mV               +5.1 mV
tt sample 9              +3.2 mV                +1.8 mV
ff_hot sample 6          -16.2 mV               +6.0 mV
ff_hot sample 9          +4.7 mV                +3.3 mV
ss_cold sample 9         +3.0 mV                +0.7 mV
=======================  =====================  =========================

The full calib deck of tt sample 6 then ended calibration with a
residual offset of 0.185 fC, and ff_hot sample 6 with 0.229 fC (limit
0.3 fC). With the nominal models the channel bench gave ok = 1 at tt,
ss_cold and ff_hot, startup settled at 20.0 us at tt and ff_hot, and
pm_csa at tt was 85.0 deg.

The startup bench at ss_cold, however, settled only at 66.0 us (62.3 us
with a tail of 48 units, 20.0 us with 52 units), because the CSA output
drifted by 14 mV after the release. The tail therefore stays at 52
units until that drift is understood.

Drift after the release
-----------------------

In sample 6 with the 46-unit tail the CSA output falls by about 55 mV
over the 20 us after the release and then recovers with the time
constant of the slow loop. During reset IN sits 1.5 mV above VREF (the
CSA offset in this sample), while the boosted servo holds FB 0.4 mV
below VREF, because its pair compares FB with VREF and not with IN. The
1.9 mV across the reset element M25 carries 1.1 nA, and that current is
left on Cf at the release. A servo pair that senses IN would leave only
the servo offset across M25. That change has not been made yet.
