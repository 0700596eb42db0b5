Layout rerun drew over its own scratch cells
============================================

Failing case
------------

The layout script saves every generated device and the top cell as .mag files in
build/layout/mag. Two runs of the script failed in ways that had nothing to do with
the drawing itself:

- When the cells were saved with a path (save build/layout/mag/comparator), Magic
  renamed each cell to that path. The GDS then had no cell named comparator, and
  signoff stopped with "has no cell comparator with shapes".
- On the second run after a change, KLayout reported 2158 licon.2, 1096 licon.5 and
  81 nsdm_psdm_overlap errors all over the block, and pex found VDD, VSS and IN shorted.

Cause
-----

In Magic, load reads a cell from the working folder when a .mag of that name is
there. The second run therefore started from the previous comparator cell and painted
the new routing over the old one, which was shifted by the change.

Fix
---

The script now deletes build/layout/mag, changes into it and saves each cell by its
bare name, so the GDS is written from cells drawn in this run only. If you edit the
script, always run it whole rather than reloading cells in an open Magic session.
