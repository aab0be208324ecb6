Flow bench broken by the parallel make of the tests
===================================================

The clean-clone CI run of commit 40a4643, which ran pytest beside the
sign-off with ``make -j2 pytest signoff``, ended SIGNOFF FAIL on
signoff/islark.toml: the flow bench gave no slack and no violation count.
OpenROAD-flow-scripts stopped at its floorplan with ``No rule to make target
.../2_1_floorplan.sdc`` while another of its steps was still running. Every
other row gave the figures of the release, and the run took 86.1 minutes.

Cause
-----

GNU make passes its jobserver to every make below it through MAKEFLAGS. The
flow bench's make of OpenROAD-flow-scripts, started by signoff inside the
sign-off's make, took the second job slot of ``-j2`` and ran two steps of
the flow at once, which its makefile does not allow.

Fix
---

The sign-off's ``signoff run`` commands start without MAKEFLAGS, MFLAGS and
MAKELEVEL, so every make that signoff starts runs its steps one at a time,
as it did when the tests ran before the sign-off.
