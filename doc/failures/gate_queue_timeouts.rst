Benches timed out in the gate's queue
=====================================

The first clean-clone CI run with the gate, of an earlier state of these
sources not kept in history, ended
SIGNOFF FAIL on both configurations after 61.7 minutes. In
signoff/islark.toml the startup, gm_noise and idd benches had not finished
after their 30 minutes, the supply bench after its 45, and the model bench
at ss_cold, ff_hot and on both mismatch samples after its 55; in
signoff/vco_core.toml startup and ring_lock had not finished after 30. The
two faults whose rows had no figure (bias_cascode on startup,
rdeg_interleave on sndr) could not be judged. Every figure that was
measured (dc, steps, model at tt, and the model's agreement) was that of
the release; the ramp, now in four parts, gave 2.09 codes.

Cause
-----

Every bench command starts at the start of the run, and its jobs wait at
the gate, longest first. The minutes came from earlier runs, in which
signoff started the plain decks and the supply runs itself at once, so they
did not count a wait. Under the gate the supply levels (about 2 CPU
minutes each) and the plain decks came after every dc and ramp job, and
their benches timed out before their first job started. The 80
characterisation jobs and the six steps jobs are short jobs, and while
long jobs wait a short job gets only the slot kept for short jobs: at the
6.3 CPU minutes of one characterisation (model bench, tt) and the 15.9 of
the steps bench, about 66 CPU minutes of short jobs queue for that slot. Besides, each of the 153 jobs waiting at
one time read every waiting marker twice a second: the bench commands'
Python processes took about 70 % of a core between them, sampled once with
``ps`` 12 minutes into the run.

Fix
---

The first waiters of each queue, as many as cores, look at the gate twice
a second and the rest every 5 seconds (``islark.gate.poll_interval``). The
order and the kept slot stay, since the short jobs' 66 CPU minutes about
fill one core over the run. Each simulation
bench then had 120 minutes for one clean-clone run, and its minutes are now
1.5 times the wall time that run measured, queue included (README,
simulation cost).
