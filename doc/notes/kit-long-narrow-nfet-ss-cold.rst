Long narrow nfet fails at ss_cold
=================================

Failing case
------------

Decks at ss_cold stopped in the operating point, or returned NaN for
every node, when the netlist held an nfet_01v8 of W 0.42 and L 20
(pseudo-resistors in ``csa`` and ``bias``, the compensator's tail
stack). tt and ff_hot ran.

Cause
-----

The kit's model bin for that geometry gives a singular body network at
the ss corner in ngspice.

Fix
---

NMOS pseudo-resistors use W 0.5 at L 20, and the compensator's tail is
a stack of 0.42/15 devices. Every bench that holds these cells runs at
ss_cold.
