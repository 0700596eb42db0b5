Peak detector pedestal after reset
==================================

Failing case
------------

In ``pkd_lin`` at fd3bae7 (schematic) PKD_OUT rose from its reset level
by 53.4 mV at tt and 58.3 mV at ss_cold within 0.5 us of each release,
with no event. Every event had to make up that step before anything
was held, so the 1 fC held step came out 17.4% low at tt and 16.6% low
at ss_cold.

Cause
-----

The 0.5 uA reset sink on HOLD was supplied through MC, so the reset
pair had to steer 0.5 uA of its 1 uA tail into MD. That left HOLD about
30 mV below VBL. Both input pairs were also unequal (W 4 and 2.8 um),
which put HOLD about 12 mV below VBL in reset and 12 mV above vsh in
tracking.

Once the sink was balanced, two more effects showed. When the sink was
switched off, G still sat where MD carried 0.5 uA, and the charge that
MD passed while G rose went through MC onto HOLD, 15 to 20 mV that the
loop can never take back. And the reset pair compared HOLD with VBL
while tracking compares it with vsh, which rests up to 16.6 mV from
VBL (ff_hot), so the step at release still held the shaper's baseline
offset and the offset between the two pairs.

Fix
---

The input pair (MT1, MT2, W/L 1/2 each) now compares IN with HOLD in
reset as well as in tracking, so there is no reset pair, no drain
switch and no VBL connection in the peak detector. PKD_RST only turns
on two sinks: MS (0.5 uA) on HOLD, and MSG, a copy of it on G, so that
MD carries the sink current while the pair stays balanced. HOLD
therefore settles in reset where tracking leaves it.

MS and MSG share the gate node NS. MNP ties NS to IB during reset. When
PKD_RST falls, MNR hands NS to MNQ (50 to 75 nA from IB), which takes
NS below the sinks' threshold in 0.3 to 0.45 us over the corners
(peak detector alone, vsh through 5 kohm, schematic). The two currents fade together, so G rises
under loop control and nothing lifts HOLD. MSG is 4.5% wider than MS,
which centres the reset level on the tracking level over the corners,
because MT4 mirrors a little less in tracking than in reset, where its
drain sits lower.

``pkd_lin`` and ``channel`` at e1c14e8 (schematic) give the figures
below. ``pedestal_mv`` is the worst step of the five releases of
``pkd_lin``, 1 us after each release, and ``channel`` checks the same
step after each of its four releases against 5 mV.

==========  ===========  ==================  ===================  ================
Corner      pedestal_mv  held_error_1fc_pct  held_error_10fc_pct  channel pedestal
==========  ===========  ==================  ===================  ================
tt          +0.37        -0.35               -1.50                +0.67 mV
ss_cold     +0.72        +0.73               -1.64                +0.86 mV
ff_hot      -0.86        -0.95               -1.43                -0.91 mV
==========  ===========  ==================  ===================  ================

Because the reset level now follows vsh, the reset check of
``channel`` compares PKD_OUT 1 us into its last reset with the level
at the end of that reset, not with the level held through power-up.
The shaper's undershoot 10 us after a 10 fC event (about 5 mV at tt)
would otherwise count as a reset error.

The level in reset still carries the mismatch of the charging mirror
(MD, MC) and of the two sinks, because 0.5 uA flows through them. The
fade after the release removes it, since the loop then settles with no
current, so PKD_OUT reaches the tracking level within 1 us of every
release. ``pkd_lin`` over five mismatch samples at tt gave steps of
+0.4, -0.3, -2.3, +11.9 and -7.1 mV at release (W/L 1/1 for MD and
MC; +24.3 mV at worst with the first W/L 0.42/0.5). A readout that
needs the zero-signal level should therefore take it after the
release, not during reset.
