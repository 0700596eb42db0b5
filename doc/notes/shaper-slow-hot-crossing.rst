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

The nominal sat high in the window, at 0.549 us for 10 fC at tt. The
shaper's transconductors were given 1.2 times IREF (IB_HP and IB_INT at
1.2 times the 0.95 uA that the benches then delivered, see
``bench-iref-shunt.rst`` and ``shaper-current-follows-supply.rst`` for
the present 1.10 times 1 uA), which put
10 fC at 0.482 us at tt. From 1 fC at fast
transistors, 1.9 V and 0 C to 30 fC at slow transistors, 1.7 V and
70 C the peaking time spans a ratio of 1.65 against 1.667 for the
window, so a scale of 1.14 left 30 fC at 0.647 us at ss_hot (``tran``
on the schematic, ``signoff sim`` outside CI), and 1.2 is
the scale that fits both ends: 0.378 and 0.622 us, with margins of
0.9% and 0.4% (``tran`` at the twelve crossings of tt, ss and ff with
1.7 and 1.9 V and 0 and 70 C, ``runs/peaking-crossings``). A bias
current proportional to T / R would only trade T for the resistor's
corner, which is as wide, so the spread itself stays until the shaper's
rebuild takes temperature out of one time constant or the compression
out of the integrator. ``signoff/argrim_crossings.toml`` holds the two
extreme crossings in CI.
