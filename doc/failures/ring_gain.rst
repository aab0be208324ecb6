Ring frequency following half the current change
================================================

The first ring used starving devices as large as their mirror diode (NMOS
20/4, PMOS 9/2). With the transconductor currents at the ends of the input
range, the ring frequencies moved by only 0.5 of the relative current change,
so the span at tt, estimated from the ring periods in the startup bench of
that design, came out near 47 codes against the 80 required.

Cause
-----

Each starving device has a large drain. While its switch is off, that node
charges to the rail, and when the switch turns on, the stored charge is
dumped into the tap at once, ahead of the starved current. Part of each
transition therefore did not depend on the control current.

Fix
---

The starving devices are short and narrow (NMOS 3.8/0.8 with its own
degeneration, PMOS 3.4/0.8), with strong switches (3/0.35 and 1.5/0.35).
The span in the sign-off run's span bench is now 128.9 codes at tt and
109.1 codes at ss_cold.
