Rings pulled together by the solver
===================================

The first run of the lock bench showed rings A and B on exactly the same
frequency for inputs up to 16 mV, with or without coupling between their
taps, and with separate bias cells as well. Two rings simulated one at a
time at 8 mV differed by 0.9 %, as the gain predicts.

Cause
-----

At ngspice's default tolerances (reltol 1e-3, trtol 7) both rings share one
time step whose error control lets their periods settle onto the same value.
The effect is numerical: at reltol 1e-4 and 1e-5 the shared run gives the
same periods as the separate runs, within 0.02 %. A run that holds an XSPICE
element, as every whole-circuit bench does through its datapath, has its
trtol cut to 1 by ngspice and gave the separate-run periods too.

Fix
---

The analog-only benches that measure a small frequency difference run at a
tighter reltol: 1e-4 for supply and 1e-5 for lock. The whole-circuit benches
set trtol 2 for their XSPICE elements, a compromise between run time and the
error on small differences that the datapath file states.
