Compensator leakage at reset release
====================================

Failing case
------------

In the startup bench at tt (10 us supply ramp, RST released at 20 us,
3 nA leakage from t = 0) the CSA output sits at 0.648 V until the
release and then rises at about 31 mV/us. It reaches the 1.8 V rail
near 70 us, and the shaper output jumps by 40 mV within 2 us of the
release. The settle time is 84.6 us against a limit of 50 us. The
channel bench at tt with the same leakage gives ok = 0, because the
CSA is still at its rail when the 10 fC events arrive and none of them
gives a HIT. With no leakage the same benches pass.

Cause
-----

While RST is high the reset switch M10 across Cf is closed, so the CSA
output supplies the leakage through the switch and IN and FB stay at
the same voltage. The compensator pair sees no error, and the follower
holds H at the zero-leakage level VH0. When the switch opens, the whole
3 nA is left on Cf. The hold node must fall by about 56 mV before M9
carries 3.7 nA instead of 0.69 nA, but it can only be pulled down by
the tail current less the M7 load (0.69 nA into 3.9 pF, or
0.18 mV/us). The servo therefore needs about 300 us to take over.

Required fix
------------

The leakage must already flow through M9 when RST falls. You can
estimate the tolerance from the shaper: a current error dI left at IN
ramps the CSA output at dI/Cf, and the shaper turns that slope into a
baseline step of about 1.3 us times the slope. To keep the step below
1 mV during calibration, dI must stay below about 40 pA.

Three arrangements were ruled out on that figure:

- Boosting the tail of the existing pair also boosts the M1 share that
  is sunk from IN, so that share drops by (k - 1) x 0.69 nA at the
  release.
- A separate boosted transconductor into IN, active only in reset,
  leaves its conductance times the difference between its own null and
  the servo null. A 1 mV difference at 2 uS gives 2 nA.
- Any hard switch across Cf hides the leakage from the servo.

A candidate that meets the figure replaces the hard switch by a reset
element of about 50 Mohm (a subthreshold NMOS whose gate comes from the
filter replica in bias, so that its resistance tracks the corners),
with two diode-connected devices in series with an RST switch to charge
IN at power-up. A boosted copy of the pair with the same device ratios,
and so the same null, integrates onto H while RST is high, and its tail
and load are switched off at the release. The residual at the release
is then the servo offset (2.5 mV at tt) over 50 Mohm, or 50 pA. Note
that the boosted pair still slews H at only a quarter of its tail over
3.9 pF, so H must start near its final value. This fix is not yet in
the schematics and has not been simulated.
