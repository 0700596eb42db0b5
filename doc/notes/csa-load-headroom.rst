CSA load and fold-node headroom
===============================

Failing case
------------

Two sizings of the rebuilt CSA left a device out of saturation (tran
and noise at every corner, schematic, on the working tree before
e7f47f6):

- PMOS loads of L = 1 need about 1.05 V of source-to-gate voltage.
  With 0.33 V across their degeneration resistors the diode node D2
  fell onto the fold node X2, the cascode M7 went into triode and the
  pair's tail noise was no longer cancelled (72 e- from the tail alone
  at tt).
- With the fold nodes biased from a replica of the fold sink and its
  resistor, they followed the resistor corner, while the CSA output
  follows VREF. At ss_cold the sinks were left with 65 mV and their
  current fell to 26.2 uA.

Fix
---

The loads are 160/0.18 devices in their own wells (a source-to-gate
voltage of 0.67 V at ss_cold). The cascode bias comes from a wide copy
of the VREF diode, so the fold nodes sit about 0.13 V below the
output's rest level at every corner.
