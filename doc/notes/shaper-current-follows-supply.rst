Shaper currents following the supply
====================================

Failing case
------------

Timed from the centre of the injected charge, 1 fC peaks at 0.3705 us
at fast transistors, 1.9 V and 0 C (res and cap low), under the
0.375 us limit, and 30 fC at 0.6180 us at slow transistors, 1.7 V and
70 C (res and cap high). ``meas/tran.py`` had timed the peak from the
start of the 10 ns test pulse, which adds 5.5 ns to every figure and
had left 1 fC at 0.3760 us (``tran`` at the twelve crossings of
``runs/peaking_crossings.toml`` at 4f2c7a4, schematic). The two ends
span a ratio of 1.668 against 1.667 for the window, so no common scale
of the shaper's currents fits both.

Cause
-----

Part of the spread was the supply. From 1.7 to 1.9 V the peaking time
fell by 2.5 to 3.2%, because IB_HP and IB_INT rose by 2.7%. The nfet
M22 that mirrors IREF into the shaper's diode M21 had its drain on VBH,
one degenerated pfet diode below VDD, so its VDS moved with the supply
from 0.20 to 0.45 V while M1 sits at 0.52 V. In weak inversion the
kit's nfet at L = 4 changes its current by about 12% per volt of VDS
there (3.6% from 0.2 to 0.45 V in a single-device run, 2.2% at L = 8).
The high end is slow transistors at 1.7 V and the low end fast
transistors at 1.9 V, so the supply widened the spread at both ends.

Fix
---

``meas/tran.py`` times every peak from the centre of the charge that the
deck's test current delivers, which the deck now writes beside the
voltages. With 1 ns test pulses (0.1 ns edges, 1 ns time step) instead
of 10 ns, 1, 10 and 30 fC peak within 0.2 ns of the same figures at
both ends (``tran`` on a copy of the deck with the shorter pulses,
signoff sim on the schematic outside CI at 6082529).

M22 has a cascode (M22C, nfet_01v8_lvt, W/L 40/1) whose gate is VREF,
which holds the drain of M22 at 0.22 to 0.25 V. The shaper's diode M21
and the output devices M4 and M5 are pfet_01v8_lvt, which raises VBH
at 1.7 V and 0 C from 0.20 to 0.70 V at tt (0.57 V at ss) and leaves
the cascode at least 0.35 V (operating points at the twelve crossings,
signoff sim on the schematic outside CI at 0202a12). Between 1.7 and
1.9 V the shaper currents now move by 0.2%, and the peaking time by
1.2% at 1 fC, fast and cold. Over the twelve crossings 1 to 30 fC span
a ratio of 1.628. The currents were centred again at 1.10 times IREF
(M4 and M5 11.15 um, R4 and R5 470.0 um), and 1 to 30 fC now peak
between 0.3793 and 0.6172 us, 1.1% and 1.2% inside the limits
(``runs/peaking-crossings`` at 104ee96, schematic). The bias noise at
tt fell from 29.3 to 27.6 e- and the supply power from 158.5 to
158.3 uW (``noise`` and ``power`` in the sign-off runs at ff1ea15 and
1a96e86, schematic).
