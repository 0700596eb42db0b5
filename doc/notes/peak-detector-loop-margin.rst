Peak detector loop margin at low current
========================================

Failing case
------------

Every tracking phase ends near the peak, where the charging current
falls to a few nanoamperes. With the sink of the stab bench swept over
5, 50 and 500 nA (schematic), the tracking loop had the phase margins
below, against a limit of 45 degrees.

==========  ========  =========  ==========
Corner      5 nA      50 nA      500 nA
==========  ========  =========  ==========
tt          34.6      61.4       77.8
ss_cold     38.0      63.2       78.3
ff_hot      33.4      60.3       77.4
==========  ========  =========  ==========

Cause
-----

The loop has two poles. The hold capacitor integrates the OTA current,
which puts the crossover near gm / (2 pi C_H), about 7 MHz at 0.5 uA a
side. G has its pole at gm(MD) / C_G, and the gm of MD falls with its
current. At 5 nA that pole sat near 2 MHz, below the crossover. Most of
the 6 to 10 fF on G came from the drains of the 4 um input device and
of the six 1 um drain switches, and from the gates of MD and MC.

Fix
---

The crossover was lowered and G was made lighter:

- The input devices went from W/L 4/1 to 1/2, which lowers gm and
  narrows the drain on G.
- MD and MC went to W/L 1/1 (from 0.42/1), and the extra gate on G
  is paid for by the lighter drain side.
- The hold capacitor went from 11 x 11 um (0.25 pF) to 13 x 13 um
  (0.34 pF). The 1 uA tail slews it at 2.9 V/us, above the 2.4 V/us of
  a 30 fC pulse.
- The reset pair and its twelve drain switches went with the fix in
  peak-detector-pedestal.rst, which took the last switch capacitance
  off G.

A longer mirror (MT3 and MT4 at L = 4) would have lowered the pedestal,
but the larger diode gate at DT cost margin at 5 nA, so the mirror
stays at W/L 1/1.

The stab bench at e1c14e8 gives the margins below (schematic). It prints
each sink as pm_pkd_5na_deg and so on, and pm_pkd_deg is the worst of
the three.

==========  ========  =========  ==========
Corner      5 nA      50 nA      500 nA
==========  ========  =========  ==========
tt          52.8      74.7       83.5
ss_cold     55.3      76.7       84.7
ff_hot      50.9      72.7       82.6
==========  ========  =========  ==========

The 10 fC held step is within 1.7% of the shaper's peak and the 30 fC
step within 1.6% at all three corners (pkd_lin at e1c14e8, schematic).
With no reset pair, the peak detector no longer connects to VBL, so
PKD_RST edges can't kick it.
