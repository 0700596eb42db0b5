Shaper slow at slow transistors and heat
========================================

Failing case
------------

At slow transistors, 1.7 V and 70 C (res and cap high) the shaper peaks
at 0.663, 0.684 and 0.712 us for 1, 10 and 30 fC, over the 0.625 us
limit, with the gain at 13.9 mV/fC. At fast transistors, 1.9 V and 0 C
(res and cap low) it peaks at 0.428 to 0.470 us with the gain at
17.84 mV/fC. At ss_cold the 30 fC pulse peaks at 0.658 us (``tran`` on
the schematic, ``signoff sim`` of ``signoff/argrim_crossings.toml`` and
``signoff/argrim.toml`` at bae2140). The project's corners pair slow
transistors with 0 C and fast with 70 C, and the crossings of
``runs/crossings`` covered fast and hot at low supply and the crossed
passives, so no run saw slow transistors when hot.

Cause
-----

Both shaper time constants are weak-inversion transconductances biased
from IREF over MIM, so they move with C times T. At ss_cold that
product is 2% above tt and at ff_hot 1%, but at ss_hot it is 28% above
and at ff_cold 19% below. The integrator also compresses 30 fC, which
peaks 4 to 7% later than 10 fC, while 1 fC peaks 3 to 5% earlier.

Fix
---

None yet. From 1 fC at ff_cold to 30 fC at ss_hot the peaking time
spans a ratio of 1.664, against 1.667 for the window of 0.375 to
0.625 us, so shortening both time constants alike would leave no
margin at either end. A bias current proportional to T / R only trades
T for the resistor's corner, which is as wide. The shaper's rebuild
must take temperature out of one time constant or the compression out
of the integrator. The rows ``peaking``, ``peaking_1fc`` and
``peaking_30fc`` of ``signoff/argrim_crossings.toml`` and
``peaking_30fc`` of ``signoff/argrim.toml`` stand in ``signoff/pending``.
