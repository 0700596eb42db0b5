Vias too close on small devices and shared tracks
=================================================

Failing case
------------

The first complete layout passed LVS but not DRC. KLayout reported 28 m1.2 and 15
m2.2 errors in the row of trim inverters and calibration switches, one via2.2 error
on the IB track above the tail source, and two m3.6 (area) errors.

Cause
-----

The router places a via1 on the top gate contact of every device and one on every
diffusion strip. On nfet_01v8 of W/L 0.42/0.15 the gate contact lies closer to the
diffusion than on a pfet, so the two via pads were only 0.095 um apart in metal 1.
On the IB track, the gate via of the tail source and a strip via of the IB diodes
landed 0.1 um apart. A track with a single stub was shorter than the minimum metal 3
area allows.

Fix
---

Every gate via is raised by 0.25 um on a metal 1 riser above its contact. Stubs of
one net that land within 0.5 um of each other on a track are joined in metal 2 and
share one via2. Every track is at least 0.4 um longer than its stubs span.
