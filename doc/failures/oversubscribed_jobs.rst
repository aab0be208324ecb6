Jobs slowed by oversubscription
===============================

The first characterisation runs at tt, with the dc bench of another corner
running beside them, logged 155 s of ngspice analysis time for one level
against 50 s for the same deck with fewer jobs on the machine. The dc levels
of that run logged about 47 s of analysis time per simulated clock against
22 s measured with four jobs on the otherwise idle machine. Projected onto
a whole sign-off run, whose bench commands start every level and
characterisation job at once, the islark configuration alone would have
taken about two hours on 8 cores.

Cause
-----

Every bench command started all of its ngspice jobs at once, so a whole run
held several times more single-thread jobs than cores. Each job then ran at
a fraction of a core and its CPU time grew as well, the time that the
machine spent switching between jobs and refilling their caches.

Fix
---

Every ngspice job that a bench command starts first takes one of as many
slots as the machine has cores (a lock file under build/slots), and gives it
back when it ends. The decks that signoff runs itself are not counted. The
bench minutes of the commands cover their time waiting for slots.
