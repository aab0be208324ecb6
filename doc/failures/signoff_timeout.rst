Ring lock timed out with both configurations at once
=====================================================

A CI run on a clean clone of commit e1d3986 started both sign-off
configurations at the same time. In signoff/vco_core.toml the ring_lock
bench gave no figure at two of its three corners: at tt, ngspice had not
finished after sign-off's 30 minutes.

Cause
-----

Run alone, the bench takes about 11 CPU minutes at tt (665 s of analysis,
measured on the extracted core: 5 s for the pilot, 80 s for each outer level
and 250 s for each level 1 mV from equal frequency). The whole-circuit
configuration starts its own jobs on every core, and each of its dc and ramp
jobs runs two ngspice levels side by side, so with both configurations
running the machine held more than twice as many single-thread jobs as it
has cores, and each job ran at well under half speed.

Fix
---

``make signoff`` runs the configurations one after another, the core's
first, so that every job has its core and each time-out is measured as the
minutes of the whole-circuit benches were. The ring-lock bench keeps its
100-period windows; shortening them would shrink the pulling that the row is
there to see.
