Bias settling measure with nothing to find
==========================================

The first power-up startup bench, run on a copy with the bias cascode fault
planted (``signoff sim signoff/islark.toml startup --corner tt``), gave no
figure: sign-off voided the run because the measure of vbpc's last exit
from its 1 % band found nothing, so the fault was not reported as a miss.

Cause
-----

In the pd release case vbpc starts at vdda under the power-down clamp, and
with the fault it stays there, within 1 % of its final value. A node that
never leaves its band has no last crossing.

Fix
---

Both bias deviations count as out of band until 1 ns after the start of
each case, so every node has a last crossing. The same run then reported
t_osc_ns = 578 as a miss of the startup row.
