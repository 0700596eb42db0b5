Nanoampere nodes at power-up
============================

Failing case
------------

After the supply ramp, the compensator's nanoampere bias nodes (the hold
load's gate VH7, the zero-leakage hold level VH0 and the reset element's
gate VRR) were left near VDD, and pulling them down at a few nanoamperes
took 50 us or more, longer than the whole reset (startup at tt,
schematic, on the working tree before e7f47f6). Series stacks of long
devices driven from such nodes also went negative in the transient and
blocked conduction.

Fix
---

M7 is a 1/20 mirror of a 3 nA diode, VH7 is pulled down during the
preset, VRR is precharged, and replicas use one long device instead of
a stack where a floating mid node can run away.
