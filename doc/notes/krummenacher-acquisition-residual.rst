Compensator acquisition in reset
================================

Failing case
------------

With I_K cut to 0.3 nA for noise, the Krummenacher pair returns at most
I_K / 2 from IN and its conductance g_f is near 1 to 2 nS. Any current
error dI left at the reset release displaces the CSA output by about
dI / g_f, 5 to 10 mV for 10 pA, and the slow loop (damping at least
0.7, natural frequency 1 to 4 kHz) removes it only over hundreds of
microseconds. The first rebuilt compensator acquired the leakage with a
reset element across Cf and a boosted servo on that element's current,
as the first cut did. It left 0.1 to 0.5 nA at the release: the start-up
bench found the CSA output outside its range at 6 of 9 points, and at
ff_hot with 10 nA calibration saw a dead pulse
(``runs/startup-acquisition-1``).

Cause
-----

A reset element conducts microsiemens, so the millivolts of offset
between the servo, the CSA and the pair become nanoamperes. A current
at the picoampere level can't be sensed across any conductance fast
enough to acquire within the reset.

Fix
---

The acquisition now runs the operating loop itself. After a preset
(hard reset across Cf, H preset to the zero-leakage level of M9), Cf is
opened and a degenerated servo integrates FB - VREF onto H through R1
(0.37 Mohm) and the 8 pF hold capacitor, while the pair stays at its
normal tail, so M1's current at IN never steps. The servo's offset
against the pair's gives only g_f times a few millivolts. The first
reset release sets a latch that opens the servo's switches and then,
about 1 us later, turns the servo off, so no charge steps onto H. Later
resets only close the hard reset across Cf while H holds the leakage.

Failures met on the way (runs at tt, schematic, on the working trees of
``runs/startup-acquisition-2`` and its successor):

- Sub-nanoampere series stacks took up to 100 us after the ramp to
  reach their current, so the pair's tail was nearly off through the
  whole acquisition. The tail is two 0.42/15 devices in series
  (0.85 nA).
- When H fell in the preset it pulled M9's inner node down by up to
  1.5 V, and at under 1 nA that node took tens of microseconds to
  recover, so the servo drove H 90 mV too low and the CSA output ran
  to 0.26 V at ss_cold with no leakage. M91 holds the inner node during
  the preset.
- M9 at L = 80 answered H too slowly at low leakage and the servo rang
  through the release. M9 is 0.42/40 as two devices.
- Turning the servo off at the release put about 12 fC on H through
  its mirror, a 20 mV drift of the CSA output at 10 nA. The servo now
  turns off about 1 us after its output switch opens.
- The switch that closes at the release drew its channel charge from
  IN and stepped the CSA output by -5 to -7 mV. It now sits away from
  IN.

What remains
------------

At 0 nA the loop's gain follows M9's transconductance, about 20 times
lower than at 10 nA, and the acquisition still rings with a period of
17 to 30 us, so start-up at 0 nA takes 80 us at ss_cold and 59 us at
ff_hot (``runs/startup-acquisition-3``). The 0.85 nA tail that comes up
in time also puts the compensator at 146 e- against its line of 141.
A servo that acts on M9's current rather than its gate would make the
loop gain independent of the leakage and free the margin to cut the
tail.
