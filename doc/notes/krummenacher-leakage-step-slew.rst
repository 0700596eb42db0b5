Compensator slew on a leakage step
==================================

Failing case
------------

With the leakage stepped from 0 to 10 nA within 1 us in operation, the
CSA output swung from rail to rail with a period of about 1.9 ms and
never settled, at tt, ss_cold and ff_hot. Steps of 1 to 5 nA settled only
after the CSA output had sat at a rail for milliseconds. The ``leak``
bench did not show it, because it ran each leakage from its own
operating point, so the leakage never changed while the channel ran.
The bench now steps the leakage from 0 and from 3 nA to 10 nA and judges
the CSA output over the last 0.4 ms of a 2 ms run. On the compensator
before the repair it gives the figures in ``runs/leak-step-before-repair``
(schematic).

Cause
-----

In operation the hold node H was moved only by the Krummenacher pair,
at most 0.43 nA net into 8 pF, or about 0.05 V/ms, while H has to fall
by about 0.23 V between 0 and 10 nA. The CSA rails within microseconds
of the step, IN leaves virtual ground, and the detector and pad
capacitance integrate the difference current as a second integrator.
The slow loop is then slew-limited with two integrators, so each
correction overshoots into a relaxation cycle instead of the damped
response that ``stab`` shows about each operating point.

Fix
---

M60, an nfet from a mirror to IN with its gate on the CSA output, clamps
the output 0.57 to 0.69 V above IN and carries the whole step into IN,
so the CSA stays linear and IN stays at virtual ground. Its current,
mirrored twice over by M61 to M64, pulls H down. While the clamp
conducts the loop is first order: H moves in proportion to the leakage
that the compensating source does not yet supply, and the clamp lets go
as M9 takes over. The CSA output then returns to its baseline on the
pair alone. A 30 fC pulse moves the output by at most 0.35 V (``hits``
at ff_hot), where M60 passes about 50 pA (a single-device run at ff_hot
outside CI).

A fall of the leakage has the same fault in the other direction. M65, a
diode from IN to the CSA output, carries it once the output is about
0.5 V below IN, and its replica M66 pulls H up through the M67 and M68
mirror with four times its current. Two first versions of M65 failed.
With its gate on VREF it also conducted from the output into IN, and at
ss_cold the operating point at 10 nA held IN below ground. At 2 um wide,
its capacitance and M66's lay across Cf, so the acquisition, which runs
with Cf open, rang longer. Both are now of minimum width with their
gates on IN, and they conduct in one direction only.

The acquisition with no leakage still rings, and where its ringing
stands at the release depends on small changes. With a 100 ns time step
at ss_cold and no leakage, the front end settled 36 us after the ramp
without the clamps, 143 us with M65 and M66 at 2 um, and 73 us as drawn
(startup deck with that step on the schematic, run outside CI at tt,
ss_cold and ff_hot).
The sign-off's startup deck, which leaves the step to ngspice, gives
70.8 us there, against 70.2 us without the clamps.

Neither clamp carries current at rest. Together they lower the gain at
tt by 0.4% through their capacitance across Cf (15.90 mV/fC in the
sign-off run at bae2140 against 15.97 at e1d5da2). The datasheet's
Leakage changes table gives the steps after the repair.
