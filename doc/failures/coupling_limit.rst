Tap-coupling limit too loose at ff_hot
======================================

The layout was first given a limit of 0.005 fF between any tap of ring A and
any tap of ring B. The lock run on the schematic at tt with that coupling on
every pair of same-numbered taps (``signoff sim runs/recorded.toml lock
--corner tt``) gave 91.1 % of the gain 1 mV from equal frequency, which meets
the ring-lock row. The ring-lock bench on the extracted core with 0.005 fF
added on the same pairs, run once outside the repository, gave 90.8 % at tt,
94.3 % at ss_cold and 84.3 % at ff_hot.

Cause
-----

The pulling grows with the coupling current against the ring's own drive,
and the margin left at tt does not carry over to the fast corner. One corner
of one netlist had been taken as the confirmation.

Fix
---

The project's tap_coupling row in the core's configuration holds every A-to-B
tap pair to at most 0.002 fF. The same one-off bench on the extracted core at
ff_hot gave 88.9 % with 0.003 fF and 91.6 % with 0.002 fF. The drawn core has
no capacitor between an A tap and a B tap (``signoff sim
signoff/vco_core.toml coupling --corner tt``).
