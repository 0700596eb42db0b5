Peak detector reset edges kicking VBL
=====================================

Failing case
------------

The reset input of the peak detector (MT1R, gate on VBL) was turned off
outside reset by lifting its source to VDD. In the channel bench at tt
with no leakage, every PKD_RST edge moved VBL by about 4.6 fC. VBL rose
by 18.8 mV when PKD_RST fell and dropped by 12.8 mV when it rose, and
vsh moved by +17.6 mV and -9.1 mV at the same edges. On a VBL line that
is shared by the array the kicks of all pixels add up.

Cause
-----

Lifting the source swung the gate-source voltage of MT1R by about 1 V,
so its channel charge and gate overlap charge went into VBL within a
few nanoseconds.

Fix
---

Both input pairs are now biased all the time, and only their drains are
switched. The tracking pair (MT1, MT2) and the reset pair (MT1R, MT2R,
tail MT5R) each have their own 1 uA tail. Nfet switches (W/L 1/0.15)
connect the active pair to G and DT and park the idle pair on GX and
DX, two diodes that copy MD and MT3, so the parked drains sit near the
voltages they see when active. The gate-source voltage of MT1R
therefore does not move at the edges.

The first version drove every switch from RST and one inverter. When
PKD_RST fell, the RST switches opened about 2 ns before the RSTN
switches closed. D1R floated, dropped by 0.35 V, and VBL still moved by
1.7 mV. Each RST switch now has a second switch beside it driven by
RSTD (RSTN inverted once more), so it opens only after the RSTN switch
has closed. The two inverters have a W/L 0.42/2 pull-down, so they are
slow to fall and the switches always make before they break.

The channel bench with no leakage at tt gives the peaks below, taken
within 0.5 us of each edge.

===============  ===============  ===============
Edge             Before           After
===============  ===============  ===============
PKD_RST rises    -12.8 mV         +1.0 / -0.8 mV
PKD_RST falls    +18.8 mV         +0.2 / -0.3 mV
===============  ===============  ===============

The second pair adds 1 uA to the peak detector.
