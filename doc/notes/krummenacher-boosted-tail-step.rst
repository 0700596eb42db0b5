Compensator tail boosted in reset
=================================

Failing case
------------

The rebuilt compensator first acquired the leakage in reset with the
Krummenacher pair's tail and the hold node's charging current both
boosted by the same factor B, so that the slow loop kept its damping
while it ran B times faster. At the end of the boost the CSA output
moved away by tens of millivolts and took hundreds of microseconds to
return (startup at tt, schematic, on the working tree before e7f47f6).

Cause
-----

At balance M1 sinks half the tail from IN. With the tail boosted, M9
was set to supply the leakage plus B I_K / 2, and when the boost ended
M1 dropped back to I_K / 2. The difference, (B - 1) I_K / 2 or about
1 nA, is left on Cf. With I_K at 0.3 nA the pair can return at most
I_K / 2, so the slow loop needs hundreds of microseconds to take the
step over.

Fix
---

The pair's tail is never changed. The acquisition that replaced it is
described in ``krummenacher-acquisition-residual``.
