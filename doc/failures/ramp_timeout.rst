Ramp timed out waiting for core slots
=====================================

In the CI run of commit 02baaeb the ramp bench at tt had not finished after
its 45 minutes, and function_tt had no figure. In the CI run of commit
34e7661 the same bench had taken 27 minutes, and its minutes had been set
to 1.5 times that.

Cause
-----

The ramp's two ngspice jobs take core slots like the dc levels. In the
second run the dc levels took the first slots, so the ramp's jobs waited,
and its wall time depends on that order rather than on its own cost.

Fix
---

The ramp has the dc bench's 90 minutes. No whole run has tested this yet.
