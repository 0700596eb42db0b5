CSA fold bias bypass at ss_cold
===============================

Failing case
------------

In the start-up run at ss_cold (1.7 V, 0 C, 3 nA) the CSA input sat
45 mV below its reference while RST was high, and both fold nodes X1
and X2 were at 1.65 V, next to the tail. The CSA was saturated for the
whole reset, so the compensator could not acquire the leakage and the
output drifted by 80 mV after the release. The operating point with
RST high did not converge at ss_cold either.

Cause
-----

The fold gate filter is bypassed while RST is high by the NMOS M16.
Its gate sits at 1.7 V and VBN_FOLD at 1.05 V, so it is left with a
gate overdrive near zero at ss_cold. The 3 pF filter node VBNF was
then charged through the 0.5 Gohm filter device only, and at 14 us it
was still 0.13 V below VBN_FOLD. The fold sources carried less than
the tail.

Fix
---

A PMOS M19, driven from a local RST inverter (M17, M18), completes the
bypass as a transmission gate, and the CSA input follows its reference
while RST is high.

At W/L 0.42/0.15 the PMOS has little overdrive at ss_cold either, and
VBNF still lagged VBN_FOLD by 56 mV at 12 us in the start-up run. The
CSA then came up only at about 14 us, near the end of the preset
pulse. With M19 at W/L 4/0.15, VBNF follows VBN_FOLD within 1 mV from
14 us, and the CSA works from about 13.5 us at ss_cold.
