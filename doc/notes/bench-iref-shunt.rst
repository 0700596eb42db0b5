IREF short of 1 uA in the benches
=================================

Failing case
------------

With the whole 1 uA of the pin table into IREF, 1 fC peaks at 0.3615 us
at fast transistors, 1.9 V and 0 C (res and cap low), under the
0.375 us limit, and 10 and 30 fC at 0.3796 and 0.3959 us (``tran`` at
the twelve crossings of tt, ss and ff with 1.7 and 1.9 V and 0 and 70 C,
``make peaking-crossings`` at 6339f41, schematic). Row ``peaking_1fc``
of ``signoff/argrim_crossings.toml`` fails at ff_cold.

Cause
-----

Every fixture drove IREF with 1 uA and 10 Mohm in parallel. At the pin's
0.46 to 0.55 V the resistor took 46 to 55 nA, so the bias block mirrored
about 0.95 uA and every current of the channel ran 5% below its value at
the documented 1 uA. The shaper's time constants are weak-inversion
transconductances over MIM, and its currents had been centred at 1.2
times IREF on that 0.95 uA. With 1 uA the peaking time fell by 4 to 5%
at every crossing, and as it spans a ratio of 1.65 over the crossings
against the window's 1.667, the fast and cold end left the window.

Fix
---

The fixtures drive IREF from an ideal 1 uA source. The shaper's currents
are 1.133 times IREF (bias M4 and M5 11.35 um wide, R4 and R5 461.5 um
long), which puts 1 to 30 fC between 0.3760 and 0.6235 us at the twelve
crossings (``runs/peaking-crossings`` at 238cfd4, schematic) and 10 fC
at 0.481 us at tt (sign-off run at ff1ea15). A scale of 1.15 left 1 fC
at 0.3721 us at ff, 1.9 V and 0 C, and 1.130 left 30 fC at 0.6245 us at
ss, 1.7 V and 70 C, so 1.133 balances the two ends. Taking more current
into the high-pass stage than into the integrator narrows the spread a
little but takes the 1 fC gain at ss, 1.7 V and 70 C under 12 mV/fC, so
both currents stay equal. The margins at both ends were about 0.3%, and
the test pulse's start, from which those figures are timed, lies 5.5 ns
before the charge's centre. ``shaper-current-follows-supply.rst`` gives
the present scale of 1.10 and its margins.

Against the sign-off with 1 uA and the former scale
(``runs/signoff-1ua-before-centring``, at 6339f41), the sign-off at
ff1ea15 gives ENC 2406, 2394 and 2599 e- at tt, ss_cold and ff_hot (was
2411, 2400 and 2602), the front end without the shaper 231.3, 229.8 and
241.2 e- (was 229.6, 227.7 and 239.9), the 0 nA start-up 59.4, 72.0 and
60.0 us (was 59.4, 72.2 and 60.0), the worst mismatch start-up 141.5 us
(unchanged), the peak detector's linearity 1.47% (was 1.47%) and the
supply power 158.5 uW (was 159.3). The gain at ss, 1.7 V, 0 C with the
passives low is 19.42 mV/fC in both (``tran``, ``signoff sim`` outside
CI). Every listed miss moves by under 1%. Outside the listed figures,
the ``supply_dip`` deck at ss_cold with no leakage now leaves the
compensator's hold node 18 mV off at the power-up release, so the CSA
output lies 87 mV from its level before the dip 1.4 ms after it (7.7 mV
before, ``signoff sim`` outside CI at 6339f41); where the 0 nA
acquisition stands at the release is the open ``startup_leak`` row.
