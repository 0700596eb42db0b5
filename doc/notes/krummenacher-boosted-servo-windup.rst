Boosted servo windup at power-up
================================

Failing case
------------

The first version of the boosted servo ran for the whole reset. In the
start-up run at tt with 3 nA, the CSA output sat up to 0.4 V above its
input from 12 us to 14 us while the CSA came up, and the servo pulled
the hold node H from 1.22 V to 0.65 V against a final value of
0.885 V. At the release (20 us) H was still 0.12 V low, M9 sourced
several tens of nA too much, and the CSA ran to its lower rail.

Cause
-----

The servo integrates the CSA output against VREF at a slew rate of
about 0.2 V/us. Until the CSA works and IN is charged, that error is large
and meaningless, and the integrator winds up. On the way back from
below, the error is bounded by UT/4 across the reset element, so the
recovery ran at only 15 mV/us.

Fix
---

RST rising now starts a preset pulse TMP of about 5 us. During the
pulse the CSA output is shorted to IN by M38, which also charges IN
at power-up, and the follower (1 uA tail) holds H at the zero-leakage
replica voltage VH0. The servo already runs, so its mirror has
settled, but its output is absorbed by the follower and H does not
wind up. The acquisition then starts from VH0 with the CSA at its
working level. At tt and ff_hot this is enough.

Windup at ss_cold
-----------------

At ss_cold the CSA output still left the reset 0.12 V above its final
value, and the startup bench gave 73.1 us. A copy of the bench deck
with H, VH0 and OT saved showed three faults in the preset pulse.

- The CSA did not work until about 14 us, because the fold gate VBNF
  lagged VBN_FOLD by 56 mV at 12 us (see csa-fold-bypass-ss-cold.rst).
- While the CSA was down, FB sat 50 mV below VREF. The servo drove OT
  to 1.68 V and held H up through M43 against the follower.
- The hold capacitors return to VDD, so H starts near 1.5 V. The
  follower with a 1 uA tail pulled it down at only 0.11 V/us.

At the end of the pulse H was 0.86 V, against 0.79 V on VH0 and
0.76 V final. The servo then overshot to 0.715 V. From below, the
error it sees is bounded by about UT/4 across the reset element, so it
recovered at about 9 mV/us and had not settled at the release.

The servo input M21 now sees VREF instead of FB during the preset pulse
(switches M47 to M50), so the OTA stays balanced whatever the CSA does.
The follower tail M14 carries 3 uA, and H reaches VH0 by about 13 us.
The OTA mirror is W/L 48/2 and its cascodes 32/1, which lifts DB at
ss_cold. The startup bench at ss_cold now settles at 20.0 us.
