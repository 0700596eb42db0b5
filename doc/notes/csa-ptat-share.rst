CSA noise at ff_hot and the PTAT share
======================================

Failing case
------------

With a tail fixed from IREF, the rebuilt CSA gave 152.6 e- at ff_hot
against its line of 138 e-, and the front end without the shaper
236.9 e- against 232 e- (noise at every corner, schematic, at
e7f47f6). The pair's gm/ID falls from 15.2 at tt to 13.6 at 70 C, so
its noise voltage grows with T at a fixed current.

Fix
---

A PTAT cell in ``bias`` (M36 and M40 at a sixth of M1's current density
on R3) takes a share of the tail diode's current, so the tail rises
faster than T: 46.5, 39.8 and 56.3 uA at tt, ss_cold and ff_hot. The
fold diode gets a fixed share and a PTAT share, so the folds follow the
tail and each output branch keeps at least 6.5 uA at every corner. The
fold resistors take 0.40 V (12.8 kohm) and the loads are 320/0.18 on
46 kohm. The CSA then gives 121.2, 111.4 and 137.0 e- and the front end
219.8, 221.1 and 226.9 e- (noise on the schematic with this CSA and bias and the compensator of e7f47f6;
the sign-off run's figures are in the README).

Failures met on the way
-----------------------

- The PTAT cell's slope came out at +17% at ff_hot instead of the +31%
  of T alone, because M1 sits near moderate inversion. A fixed 0.2 uA
  taken off the PTAT sink steepens the tail.
- A tail diode halved to one 2.5/1 finger gave a mirror ratio of 67
  instead of 88, because a single narrow finger does not match the
  5 um fingers of the tail. The diode stays 5/1.
- Raising the fold nodes and the branch currents pushed the mirror
  cascode M7 to a VDS of 0.02 V at ss_cold and an 18 mV offset. The
  wider loads and 46 kohm resistors fix it.
- The cascode gate filter's NMOS replica needed VBN_CASC plus a
  body-effected VGS, which is above VDD at ss_cold and 1.7 V, so the
  filtered gate was set by leakage and floated 54 mV low. The filter
  device and its replica are PMOS, with an NMOS sink.
