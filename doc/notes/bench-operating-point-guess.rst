False operating points in the DC-started benches
================================================

Failing case
------------

With 1 uA into IREF, three benches that start from ngspice's operating
point gave no figure or a wrong one (``signoff sim`` on the schematic,
outside CI):

- ``tran`` at ss, 1.7 V, 0 C with the passives low: the CSA output
  started at 0.148 V and the shaper output at the rail, and the gain
  read -8.8 mV/fC.
- ``leak`` at ss_cold: the run from 10 nA started the same way, and the
  10 fC pulse before the step read -0.07 mV/fC.
- ``stab`` at ss_cold with 10 nA: with the peak detector's 5 nA sink the
  CSA output again sat near 0.15 V, and the tracking loop's gain was
  0.000179 at 10 Hz.

The same benches had converged at these conditions with the bias about
5% lower.

Cause
-----

The false point is not a state of the circuit. A 1.5 ms ``tran`` from it
drifts back, and the CSA output reaches its level of 0.683 V after
about 0.8 ms; the ``startup`` bench from the supply ramp settles there
directly. The compensator's hold node H integrates nanoamperes onto
8 pF, and its level is fixed only by the balance of the pair, so op's
Newton steps and gmin stepping can stop at a point whose residual
currents are below the tolerances yet far from that balance. Which
point they reach changes with small changes of the circuit.

Fix
---

Every bench that starts from op (``tran``, ``leak``, ``noise``,
``hits``, ``pkd_lin`` and ``stab``) carries a ``.nodeset`` of 0.65 V on
the CSA output and on H, which op releases once it has converged. A
guess on the CSA output alone left ``stab`` at the false point. ``stab``
also runs each peak-detector sink from its own operating point. Where op
had converged before, the figures are unchanged.

The guesses do not reach every condition. At ss transistors with the
passives low, 0 C and 1.7 V (``make crossings``, ``runs/crossings`` at
ff1ea15), ``stab``'s op for the 5 nA sink at 3 nA still stops on a false
point with IN near 0.1 V. Guesses on IN, the shaper and the peak
detector as well cleared that case but put ``stab`` at ss_cold with
10 nA on a false point, so the bench keeps the two guesses, and the case
stands in ``signoff/pending`` (``crossing-stab``).
