Noise of the shaper feedback transconductors
============================================

Failing case
------------

Once the noise bench found the working operating point, it gave an ENC
of 2410 e- at tt (limit 250 e-). The output noise at vsh is
5.64 mV rms, and its density is flat at about 16 uV/rtHz from 100 Hz to
30 kHz. The largest contributors are listed below.

==========================  ================
Device                      Output noise
==========================  ================
xhp.MF1, xhp.MF2 (each)     3.39 mV rms
xint.MG1, xint.MG2 (each)   1.11 mV rms
xhp.MF4                     1.07 mV rms
detector leakage            0.32 mV rms
==========================  ================

Cause
-----

The DC feedback transconductor of shaper_hp sees FB through the 1:12
tap, so its effective conductance is 0.19 uS while its noise current is
that of a pair and mirror biased at 0.29 uA. Below the high-pass corner
the loop turns this current into 12 times the input noise voltage of the
pair at vhp, and shaper_int passes it with a gain of 2.85. Referred to
the CSA input through Cf / Chp, the noise current is about 0.57 pA/rtHz,
which is the shot noise of roughly 1 uA of leakage. The integrator pairs
add a smaller share in the same way.

Fix
---

No fix is in place yet. The numbers show that the feedback element of
the high-pass must be far quieter than a weak-inversion pair behind a
capacitive attenuator at this capacitance level, because even an ideal
0.19 uS conductance has more thermal noise current than the 3 nA
leakage.
