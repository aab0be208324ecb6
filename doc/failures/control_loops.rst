Bench levels that never changed
===============================

The first full supply run printed four identical levels (1.8 V, zero input)
and no shift, and the first overdrive run printed no figure. The lock bench
built on the same pattern had first shown rings locked at every input.

Cause
-----

The control blocks kept loop state in vectors. After a transient those
vectors belong to the new plot, so the values that alter and if read were
not the ones just set. The supply levels also compared strings with eq,
which never matched, and the overdrive run indexed a vector that no longer
existed.

Fix
---

Levels are written as foreach loops over numbers, every value that alter
uses is substituted into the line with $&, results that must outlive a
plot are kept in set variables, and figures are built from scalars.
