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

No fix is in place yet. The transconductor can be replaced by a
res_high_po resistor across Cfb. A resistor R = tau_hp / Cfb adds
4kT/R at the summing node, which is equivalent at the CSA input to a
leakage of (2kT/q) Cf^2 / (1.5 tau_hp Chp). That is 0.43 nA, or about
51 e-, for Chp = 1.5 pF, and 155 e- at the present 165 fF. The
amplifier must then hold its input at the output DC level, so a PMOS
input device with an NMOS load is used.

A trial cut of this kind was run on the noise and tran benches at tt.

================================  ========  ========  ========
Chp (pF)                          1.47      0.99      0.50
================================  ========  ========  ========
ENC (e-)                          989       592       608
shaper_hp part (e-)               102       91        117
feedback resistor (e-)            56        70        98
peaking at 10 fC (us)             0.73      0.67      0.60
gain at 10 fC (mV/fC)             15.6      13.2      13.1
================================  ========  ========  ========

The 1.47 pF column uses the old integrator. The other two use an
integrator scaled to 0.82 pF with 1:7 taps. Three limits came out of
the trial.

- The CSA output edge slows from about 40 ns to about 200 ns into
  1 pF, so the peaking time grows and vhp reaches only -96 mV at
  10 fC. At 0.5 pF the ss_cold corner gives 12.0 mV/fC and 0.68 us,
  both outside the limits.
- The PMOS input needs about 0.95 V of Vsg at 2.5 uA, so vhp rests at
  0.85 V at tt and 0.68 V at ss_cold, which leaves too little room for
  the 0.45 V swing.
- The IB diode noise, mirrored into the load, added 69 e- until the
  load gate was filtered (two W/L 0.42/20 PMOS in triode and 1.8 pF).

The integrator remains the limit. Its noise is low-passed only, so
each transconductor adds about 2nkT N (A + 1) / C at vsh, where N is
the tap attenuation and A = 2.85. Even ideal resistors with C = 2 pF
would give kT (A + 1) / C, or 38 e- at 14.65 mV/fC. The current for a
given linearity grows with N C, so scaling the capacitor and the taps
cannot bring the integrator near 50 e- within 6 uA. To get there you
need a larger signal at the shaper (a smaller Cf) or transconductors
with far less attenuation.
