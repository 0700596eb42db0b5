Compensator leakage at reset release
====================================

Failing case
------------

In the startup bench at tt (10 us supply ramp, RST released at 20 us,
3 nA leakage from t = 0) the CSA output sat at 0.648 V until the
release and then rose at about 31 mV/us. It reached the 1.8 V rail
near 70 us, and the shaper output jumped by 40 mV within 2 us of the
release. The settle time was 84.6 us against a limit of 50 us. The
channel bench at tt with the same leakage gave ok = 0, because the
CSA was still at its rail when the 10 fC events arrived and none of
them gave a HIT. With no leakage the same benches passed.

Cause
-----

While RST was high the reset switch across Cf was closed, so the CSA
output supplied the leakage through the switch and IN and FB stayed at
the same voltage. The compensator pair saw no error, and the follower
held H at the zero-leakage level VH0. When the switch opened, the whole
3 nA was left on Cf. The hold node must fall by about 56 mV before M9
carries 3.7 nA instead of 0.69 nA, but it could only be pulled down by
the tail current less the M7 load (0.69 nA into 3.9 pF, or
0.18 mV/us). The servo needed about 300 us to take over.

A current error dI left at IN ramps the CSA output at dI/Cf, and the
shaper turns that slope into a baseline step of about 1.3 us times the
slope. To keep the step below 1 mV, dI must stay below about 40 pA at
the release.

Fix
---

The hard switch is gone from the CSA. The reset path across Cf is in
the compensator, from FB through the transmission gate M24, M32 (on
RST) to the node RM, and from RM to IN. RST rising starts a preset
pulse TMP: C6 couples RST onto TM, M17 discharges it, and two
inverters square it. The reset then runs in two phases.

1. During TMP (about 5 us) M38 shorts Cf, so the CSA output charges IN
   at power-up, and the follower M10 to M14 holds H at VH0.
2. For the rest of the reset the boosted servo integrates onto H. It is
   a cascoded five-device OTA (M18 to M23, M29, M30) with a 1.6 uA
   tail and a Gm near 19 uS, and it compares FB with VREF. The leakage
   now flows through M9, and the only current across Cf is the one in
   the reset element M25.

M25 is biased from a replica M28 whose current comes from M27, two
units of M9 with the gate on H. M25 therefore conducts four times the
M9 current, and its resistance (UT/4 I9, about 14 Mohm at zero leakage
and 0.9 Mohm at 10 nA) falls as the leakage rises. That keeps the
servo loop gain roughly constant over the 20:1 range of gm9, so the
acquisition time constant stays near 1 us at every leakage. The pair
senses VREF rather than IN to add no load at IN, because IN follows
VREF within about 0.1 mV.

The servo output reaches H through M43, which opens at the release
before the OTA tail node can discharge into H. Without it that
discharge moved H by -3 mV, which gave a 24 mV drift of the CSA output
at 10 nA. M41 and M42 then turn off the OTA mirror and the follower
mirror, so neither leaks onto H in normal operation. Note that the
follower needs its wide input pair, because VH0 is only 0.77 V at
ss_cold.

Result
------

The figures below come from the sign-off benches with the default
release times (20 us in startup, 60 us in channel).

============================  =================  =================  =================
Bench                         tt                 ss_cold            ff_hot
============================  =================  =================  =================
channel ok at 0, 3, 10 nA     1, 1, 1            not run            not run
startup t_settle, 3 nA        20.0 us            73.1 us            37.2 us
startup t_settle, 0 nA        22.1 us            not run            not run
startup t_settle, 10 nA       52.3 us            not run            not run
leak shift, 0 to 10 nA        3.1 mV             3.5 mV             3.0 mV
leak gain change              0.07 %             0.07 %             0.20 %
tau_f at 0, 3, 10 nA (us)     11.7, 10.8, 9.3    14.8, 13.9, 12.5   9.9, 9.0, 7.5
============================  =================  =================  =================

In the channel bench at tt the shaper baseline moves by about 1.3 mV
(3 nA) and 4 mV (10 nA) in the first 10 us after the release, and then
stays within 0.6 mV (3 nA) while the calibration finishes at 17.5 us.
The calibration passes without any wait after the release. At 10 nA
the release itself moves H by about -1.4 mV, so the CSA output
drifts by about 10 mV over the next 30 us, which is what sets the
52 us in the startup bench.

The current left in M25 at the end of the reset (operating point with
RST high) and the phase margin of the boosted loop, broken at the servo
input, are listed below.

========  ===================  ==========================
Corner    M25 at 0, 3, 10 nA   margin at 0, 3, 10 nA
========  ===================  ==========================
tt        20, 72, 102 pA       36, 74, 91 deg
ff_hot    46, 182, 426 pA      36, 70, 87 deg
ss_cold   1.2, 2.2, 1.7 nA     crossover near 5 kHz
========  ===================  ==========================

At ss_cold the servo has no headroom. DB sits at 0.64 V and the pair
common source at 0.06 V, so the pair, its cascodes and the tail share
about 0.6 V and the OTA gain collapses. The CSA output then leaves the reset 0.12 V high
and the startup bench fails there. A mirror of W/L 48/2 with cascodes
of 32/1 lifts DB enough: the margin at ss_cold becomes 52, 83 and
98 deg and the residual 39 to 137 pA, and the startup bench acquires
during the reset. It was left out because the release then pulled the
CSA output down to 0.12 V at ss_cold, which points to a larger
turn-off charge from the wider mirror into H through M43. The
margin of 36 deg at zero leakage comes from the R-Cf pole, which sits
at 4 I9/(UT Cf) and is lowest when M9 carries only the M1 share.
