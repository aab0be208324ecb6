Span run past the time limit
============================

The first whole-circuit span bench ran 88 clocks in one ngspice job and was
stopped by sign-off after 30 minutes at tt, with no figure.

Cause
-----

A clock costs 23 to 30 CPU seconds, nearly twice the simulation-time budget,
mostly because ngspice cuts trtol to 1 while XSPICE elements are present.

Fix
---

The datapath file sets xtrtol to 2, span and ramp run as two parallel level
jobs each, and every long bench has minutes set to 1.5 times its slowest
corner measured under a whole sign-off run.
