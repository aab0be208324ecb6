Ring frequency following half the current change
================================================

The first ring used starving devices as large as their mirror diode (NMOS
20/4, PMOS 9/2). With the transconductor currents at the ends of the input
range, the ring frequencies moved by only 0.5 of the relative current change,
so the span at tt came out near 47 codes against the 80 required.

Cause
-----

Each starving device has a large drain. While its switch is off, that node
charges to the rail, and when the switch turns on, the stored charge is
dumped into the tap at once, ahead of the starved current. Part of each
transition therefore did not depend on the control current.

Fix
---

The starving devices are short and narrow (NMOS 2.8/0.8, PMOS 2.5/0.8), with
strong switches (3/0.35 and 1.5/0.35). The frequency now follows the current
with a sensitivity near 1.1, and the span at tt is near 100 codes.
