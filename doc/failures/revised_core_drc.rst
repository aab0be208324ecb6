DRC of the first drawing of the revised core
============================================

The first drawing of the revised core in layout/vco_core.py, checked with
``signoff run signoff/vco_core.toml --only drc`` before any simulation, had
four kinds of error: nsdm.1 and psdm.1 (12 each) in the starving rows of
the rings, ct.2 and Magic's mcon.2 on the transconductor's guard ring and
at its joint with the new substrate row, and m1.2 (28) beside every ring
stage's switch drains and sources. LVS matched at once.

Cause
-----

The starving devices of the revised ring are wider in diffusion (1.2 and
1.3 um long), so neighbouring stages at the 2.4 um pitch left 0.27 um
between their implants, against 0.38 um. The taller guard ring moved the
centre of its contact columns onto a half grid step, and the contacts,
each snapped on its own, fell alternately 0.355 and 0.365 um apart. The
new m1 jogs between the switch NMOS drain and the PMOS drain, and between
the starving NMOS drain and the switch NMOS source, were narrower than the
contact pads that they joined, which left notches 0.04 to 0.095 um wide.
The substrate row's own contacts stood closer than 0.19 um to the guard
ring's.

Fix
---

The implants of each starving row are drawn as one piece across all seven
stages. Contact rows and columns snap their first cut to the grid and step
from it exactly. The jogs are drawn as wide as the pads (0.29 um). The
substrate row carries li only and is joined to the guard ring by li and
m1 boxes. The drawing then passed the kit's KLayout deck and Magic's full
rules.
