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
   at power-up, and the follower M10 to M14 holds H at VH0. The servo
   input M21 is held on VREF, so the servo cannot fight the follower.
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

Drift after the release
-----------------------

At 10 nA the release first moved H by -1.4 mV, and the CSA output
drifted by about 10 mV over the next 30 us (52.3 us in the startup
bench at tt). The step came from M35, a switch that cut the current of
M27 while RST is low. When it opened, the source of M27 fell, and the
gate capacitance of M27 (about 0.1 pF) coupled that fall onto H. M27
now stays on, and H does not move at the release. Its current (2 I9,
up to about 21 nA) flows into VREF through M28, which moves VREF by
about 1 mV at 10 nA.

With the step gone, the CSA output at 10 nA drifted by +47 mV within
30 us of the release. VH0 was still 40 mV below its final value at the
release. C5 and the gates on VH0 (about 1 pF together) settle through
the 80 nS of M6, with a time constant near 13 us. While VH0 is low, M7
sources too much into H, and the slow loop moves the CSA output until
VH0 has settled. C5 is now connected only during the preset pulse
(M45, M46), which halves the time constant, and the drift at tt is
below 4 mV at every leakage.

The release at ss_cold with the wider servo mirror pulled the CSA
output down to 0.12 V. This was first put down to the turn-off charge
of M43, but the saved waveforms showed that H was still 40 mV below its
final value when RST fell, because the servo had wound up during the
preset pulse. That is described in krummenacher-boosted-servo-windup.rst.

Result
------

The figures below come from the sign-off benches with the default
release times (20 us in startup, 60 us in channel).

============================  =================  =================  =================
Bench                         tt                 ss_cold            ff_hot
============================  =================  =================  =================
channel ok, 3 nA              1                  1                  1
channel ok, 10 nA             1                  not run            not run
startup t_settle, 3 nA        20.0 us            20.0 us            20.1 us
startup t_settle, 0 nA        20.0 us            not run            not run
startup t_settle, 10 nA       20.0 us            not run            not run
leak shift, 0 to 10 nA        4.2 mV             4.6 mV             4.2 mV
leak gain change              0.08 %             0.08 %             0.26 %
pm_csa                        79.9 deg           73.4 deg           91.5 deg
============================  =================  =================  =================

The startup bench ends the TMP pulse near 16 us and releases RST at
20 us, so the servo has about 4 us to acquire. The channel bench at
ss_cold passed before the calibration wait of 32 clock cycles was
added to the bench, so the compensator does not need that wait.

The current left in M25 at the end of the reset (operating point of a
scratch front end with RST high) is listed below. It is what the slow
loop must take over after the release.

========  ===================
Corner    M25 at 0, 3, 10 nA
========  ===================
tt        15, 42, 29 pA
ss_cold   39, 78, 138 pA
ff_hot    41, 156, 346 pA
========  ===================

The phase margin of the boosted loop, broken at the servo input, was
36, 74 and 91 deg at tt for 0, 3 and 10 nA, and 52, 83 and 98 deg at
ss_cold with the wider mirror. The 36 deg at zero leakage comes from
the R-Cf pole, which sits at 4 I9/(UT Cf) and is lowest when M9
carries only the M1 share.
