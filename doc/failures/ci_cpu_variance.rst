CI run over the simulation budget with the same jobs
====================================================

The clean-clone CI run of commit 505e547 took 104.0 minutes and 781 CPU
minutes against the 90 minutes of the architecture's simulation budget
(section 8.4). The run of commit cb8ef34 took 74.6 minutes and 534 CPU
minutes with the same decks, and both ended SIGNOFF PASS with the same
figures in every row. Between them only documents and comments changed.
An earlier run of 505e547 on the same day took 89.8 minutes and 677 CPU
minutes. The run of commit 953744d, documents changed only, took 107.0
minutes and 803 CPU minutes with the same figures again.

Cause
-----

Not found. The dc level jobs' CPU per simulated clock rose from 24.78,
14.84 and 31.51 s to 31.92, 28.53 and 41.55 s at tt, ss_cold and ff_hot.
The runs of cb8ef34 were not kept, so their ngspice iteration counts could
not be compared. Within the run of 505e547, the dc level jobs that started
in its first 36 minutes (ff_hot and tt) took 1.45 to 1.76 ms of CPU per
Newton iteration, and the ss_cold ones, which the gate admits last because
they are the cheapest, took 1.87 to 2.77 ms when they started after 60
minutes. The circuit is the same at every corner, and tt and ff_hot
agree with each other, which points to the time in the run rather than the
deck. No other work ran on
the machine, and ngspice stayed at one job per core (at most 9 processes
for 0.1 minutes). Contention on the host beneath the 8 cores, or for cache
and memory between the running jobs, would fit, but neither was measured.

The run of 953744d does not bear out the time in the run. Its dc level
jobs took 37.64, 22.74 and 47.26 CPU seconds per simulated clock, and
1.49 to 2.08 ms per Newton iteration at every corner: the ss_cold ones,
admitted 68 to 78 minutes into the run, cost no more per iteration than
the ff_hot ones admitted in its first 22 minutes (1.66 to 1.94 ms). Its
range reaches above the 1.45 to 1.76 ms of the early jobs of 505e547.

Fix
---

None yet. Every bench ended within its minutes in both runs; the supply
bench came closest, with 97.0 and 97.4 of its 117. The miss is listed in
signoff/pending as budget:ci_wall_minutes, and the sign-off's cost, first
in the order of the work beyond the specification (Islark architecture,
section 8), is where a cut belongs.
