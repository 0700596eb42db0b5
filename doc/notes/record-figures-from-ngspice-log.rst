Run records without the printed figures
=======================================

Failing case
------------

``runs/supply-dip``, recorded by ``make supply-dip`` at 86b5ced, held
its README and empty tables but no figure, although the datasheet cited
its CSA shift and gain change after the dip.

Cause
-----

``meas/record.py`` collected figures only from the post step's log
(``post.log``) and a command bench's log. The ``supply_dip`` bench has no
post step: its deck prints ``name = value`` lines from its ``.control``
section into ngspice's own log (``run.log``), which the record did not
read. Its configuration judges no row, so the tables stayed empty too.

Fix
---

The record also reads ``run.log`` in every run folder without a
``post.log``, so a bench with a post step keeps one source for each
figure (``tests/test_record.py``). ``runs/supply-dip`` at 5c95977 holds
the figures of all six runs.
