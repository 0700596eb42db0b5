CSA bias noise through the input gate
=====================================

Failing case
------------

The first noise run at tt (1 pF, 3 nA, ideal CR-RC of two 0.53 us
constants) gave an ENC of 353 e-. The bias devices that set the CSA
tail (IREF diode, its mirror and the tail diode) contributed about
110 e- together, more than the input pair.

Cause
-----

The tail source is a 43x copy of a 1 uA diode, so the noise of the
bias chain reaches the tail node 43 times larger in current. The tail
node moves, and the input device M1 couples that movement into IN
through its 0.29 pF of gate capacitance. The other input sits on a
5 pF filter capacitor, so the two sides do not cancel. The fold gate
does the same through the gate-drain capacitance of M1. At ff_hot the
fold bias chain still gave 77 e- after the tail was fixed.

Fix
---

The tail gate and the fold gate are each fed through a subthreshold
NMOS of W/L 0.5/20 (about 0.5 Gohm) into 3 pF, and a switch bypasses
each filter while RST is high. The gate of each filter device comes
from a replica in the bias cell that is 100 times wider per length and
carries about 8 nA, so the resistance holds across the corners. A
PMOS filter device with its gate on VSS was tried first: at ss_cold it
could not hold the tail gate against junction leakage (0.73 V against
0.61 V), and the tail fell to 4.4 uA. With both filters in place the
ENC is 235 e- at tt and 249 e- at ff_hot.
