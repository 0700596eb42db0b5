Shaper baseline drift during calibration
========================================

Failing case
------------

With a wait of 32 clock cycles after the reset release, the MSB was
decided about 34 us after the release, while the threshold ramps that
show the calibrated trip point ran some 20 to 60 us later. ``calib``
over 10 mismatch samples at fd3bae7 (schematic, comparator core
extracted, with ``cal`` added to the saved vectors) gave the following
change of the shaper baseline between the two, against a fifth of the
offset limit (0.06 fC).

==========  ==================  ==================
Corner      Worst drift         Sample
==========  ==================  ==================
tt          2.28 mV, 0.142 fC   4
ss_cold     1.70 mV, 0.118 fC   8
ff_hot      1.98 mV, 0.111 fC   4
==========  ==================  ==================

The drift adds to the offset after calibration one for one.

Cause
-----

The CSA leaves its reset clamp with a slow return. In the worst
samples the CSA output rises by about 110 mV after the release and
comes back over more than 100 us, the compensator's slow loop, and
the shaper passes a few millivolts of that as a baseline that keeps
moving through the search.

Fix
---

``sar_cal`` now waits 64 cycles, so cal rises 64.5 us after the
release and CAL_DONE rises at 81.5 us (limit 100 us). The channel,
calib and power benches start their events after it. ``calib`` prints
the drift as ``drift_fc``, and the project row ``cal_settled`` holds it
to 0.06 fC at every corner over 10 samples.

The sign-off run at 09af3e3 (``calib`` over 10 samples at every
corner, comparator core extracted) still gives the drifts below in the
samples where the CSA output is still returning from its swing when
the ramps run. Samples 6 and 9 give no figure at any corner, because
the CSA sits in its second state there.

==========  ==================  ==================
Corner      Worst drift         Sample
==========  ==================  ==================
tt          0.108 fC            1
ss_cold     0.119 fC            7
ff_hot      0.065 fC            4
==========  ==================  ==================

Since then the logic holds the front end's reset 32 cycles after RSTN
rises and searches 32 cycles after that, so CAL_DONE still rises at
81.5 us. The rebuilt compensator acquires the leakage while the reset
is on, with the CSA's feedback open, so the CSA no longer swings after
the release. The sign-off run at e1d5da2 (schematic, comparator core
extracted) gives a worst drift of 0.051 fC over 10 samples at each
corner (ff_hot sample 2), and at most 0.026 fC without mismatch at 0, 3
and 10 nA, so ``cal_settled`` and ``cal_settled_leak`` are met.
