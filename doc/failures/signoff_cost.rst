Sign-off run near CI's time limit
=================================

Two clean-clone runs of the same circuit took 112 and 117 minutes against
CI's 120, and the README's cost per simulated clock moved by a third between
runs with no change to any deck.

Cause
-----

signoff started its own plain decks (six supply runs, gm_noise, startup, idd,
and ring_lock in the core's configuration) beside the eight jobs that the
bench commands' core slots admitted; twelve ngspice processes on the eight
cores were seen in one of those runs (Islark architecture, section 8.4). Every job
then took longer in wall time, and the supply runs, seven levels in one job,
ended about 40 minutes into their 45-minute limit at tt. The core's
configuration ran alone first, on three of the eight cores. The cost per
clock came from ngspice's analysis time, which is wall time, so it measured
the load as much as the circuit.

Fix
---

One gate (``islark.gate``) admits every ngspice job of both configurations,
which now run side by side: the plain decks run whole as jobs of the gate
(``islark.deck``), composed as signoff composes them, and the supply bench
runs one job a level and sample (``islark.supply``). Long jobs are admitted
longest first and never take the last core, which is kept for the short
jobs. Each bench command prints the CPU time of its own jobs from their
rusage, and ``make signoff`` samples the machine's ngspice processes through
the run. The README's cost figures are CPU seconds from these.
