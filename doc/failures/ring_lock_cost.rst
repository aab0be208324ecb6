Ring-lock bench over its CPU budget
===================================

The first ring-lock bench loaded the core with the whole analog top and ran
every level at reltol 1e-5. At tt (``signoff sim signoff/vco_core.toml
ring_lock --corner tt --schematic``) it had not finished its first level
after 403 CPU seconds and was stopped. A probe of 1.05 us of the same deck
took 244 CPU seconds with the sample clock running and 250 s with it held
low, so the four levels of about 110 ring periods each would have needed
about 30 CPU minutes per corner against a budget of about 10.

Cause
-----

Probes of 0.35 us at tt, run once outside the repository, split the cost.
The full analog top took 69 s for 9,515 accepted time points. Without the
SAFFs it took 21 s for 10,344 points, and without the tap buffers 22 s for
3,520 points. The SAFFs multiply the device evaluations per point by about
four, and the fast internal edges of the kit buffers triple the number of
time points. The core with lumped 10 fF tap loads, as in the lock run, took
3 s.

Fix
---

The bench loads each tap with its kit buffer, its wire estimate and the
input side of its two SAFFs, with the sample clock held low, where the SAFF
switches cut the latches off from the input devices. The levels at -8 mV
and +8 mV, which only give the gain and the equal-frequency input, time 20
periods, which gave the same frequency difference as 100 periods within
0.01 % at +8 mV and ff_hot. Only the two levels 1 mV either side of equal
frequency time 100 periods. The bench then took 614 to 712 CPU seconds per
corner on the schematic core and 986 s on the extracted core at tt, so on
the extracted core it is still over its budget.
