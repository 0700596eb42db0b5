PMOS bias filter turned off by body effect
==========================================

Failing case
------------

The shared PMOS gate line VBP in ``bias`` was first filtered by a PMOS
pseudo-resistor with its well at VDD. The filtered gate VBPF drifted to
1.12 V and every mirrored output fell to about 2 nA (noise bench at tt,
schematic, on the working tree before e7f47f6).

Cause
-----

VBP sits about 1 V below VDD, so the filter device and its replica saw
a source-to-well voltage of about 1 V. The body effect raised their
threshold until the filter device was off, and the gate capacitors then
discharged through leakage.

Fix
---

The filters are NMOS pseudo-resistors whose gate comes from an NMOS
replica diode sitting on the filtered line, so gate, source and body
follow the line together. Every filter is bypassed while RST is high
(W 2, L 0.15 switches), because the filtered line otherwise delays the
bias start-up by a few microseconds and the compensator's preset ended
late (67 us start-up at tt before the larger switches).
