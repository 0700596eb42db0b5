Peak detector pedestal after reset
==================================

Failing case
------------

In pkd_lin (schematic) PKD_OUT rose from its reset level by 53.4 mV at
tt and 58.3 mV at ss_cold within 0.5 us of each release, with no event.
Every event had to make up that step before anything was held, so the
1 fC held step came out 17.4% low at tt and 16.6% low at ss_cold.

Cause
-----

The 0.5 uA reset sink on HOLD was supplied through MC, so the reset
pair had to steer 0.5 uA of its 1 uA tail into MD. That left HOLD about
30 mV below VBL. Both input pairs were also unequal (W 4 and 2.8 um),
which put HOLD about 12 mV below VBL in reset and 12 mV above vsh in
tracking.

Two smaller effects showed up once those were removed. When the sink
was switched off, G still sat where MD carried 0.5 uA, and the charge
that MD passed while G rose went through MC onto HOLD. With the peak
detector alone (schematic) that lifted HOLD by 15 to 20 mV from tt to
ff_hot, which the loop can never take back. Also, the drain of
MT4 is G, which sits near VDD - 0.35 V in tracking and near
VDD - Vsg(MD) at 0.5 uA in reset. MT4 therefore mirrors about 2% less
in tracking, and the tracking pair settles about 9 nA out of balance,
or about 2.5 mV (operating point of the peak detector alone, ss_cold).

Fix
---

A copy of the sink (MSG) now draws the sink current from G during
reset, so MD carries it while the pair stays balanced. All four input
devices are W/L 1/2.

MS and MSG share the gate node NS. MNP ties NS to IB during reset. When
PKD_RST falls, MNR hands NS to MNQ (about 0.1 uA from IB), which ramps
NS to VSS in about 0.6 us. The two currents fade together, so G rises
under loop control and nothing lifts HOLD. The reset switch MR is gone,
because MS is off outside reset.

MSG is 1.5% wider than MS (W 2.03 against 2 um), so the reset pair
keeps the small imbalance that MT4 leaves the tracking pair with. Each
percent of mismatch between MS and MSG moves the reset level by about
0.9 mV.

Because HOLD settles on VBL in reset and on vsh in tracking, the step
at PKD_OUT also contains the shaper's baseline offset (vsh - VBL).
pkd_lin prints the whole step (pedestal_mv), the offset
(vsh_offset_mv) and the peak detector's own share (pedestal_own_mv),
each as the worst of the five releases after power-up.

==========  ===============  ===========  =============  ==================
Corner      pedestal_own_mv  pedestal_mv  vsh_offset_mv  held_error_1fc_pct
==========  ===============  ===========  =============  ==================
tt          +0.49            -6.71        -6.84          -1.27
ss_cold     +1.76            +6.64        +4.97          -0.67
ff_hot      -1.71            -18.34       -16.63         -1.95
==========  ===============  ===========  =============  ==================

The shaper offset is outside the peak detector. Note that PKD_OUT can
only sit within 5 mV of its reset level 1 us after a release if vsh
rests within about 3 mV of VBL.
