CSA reference filter against leakage
====================================

Failing case
------------

The input reference VREFQ was filtered through an NMOS with its gate
tied to VREF. The operating point at tt put VREFQ at 0.385 V against
0.637 V on VREF, so IN sat at 0.385 V.

Cause
-----

With its gate on the source side the device is off and its resistance
is in the teraohms. The junction conductance that ngspice adds at the
filter node (0.4 pA at 0.4 V) is then enough to pull the node down.

Fix
---

The filter device has its gate on VBN_CASC, which puts it near
0.25 Gohm at tt and 40 Mohm at ff_hot. The drop is below 1 mV and the
filter adds 15 to 24 e- to the ENC. Note that a W/L of exactly
0.42/20 made the ss_cold operating point of the whole front end fail
to converge, while 0.5/20 converges at every corner.
