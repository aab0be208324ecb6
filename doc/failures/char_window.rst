Characterisation window too short at ss_cold
============================================

A dc bench run at ss_cold, with the characterisation's level decks cut to
460 ns to save CPU time, stopped with no figure: ring B at -275 mV made
only three falls of tap 0 after the 200 ns of settling, and four are
needed. Its ten whole-circuit levels had run to the end and were lost
with it.

Cause
-----

At ss_cold the slow ring runs near 15 MHz (80 transitions per clock), a
period of about 68 ns, so 260 ns holds fewer than four periods.

Fix
---

The slow process runs its levels for 700 ns and the others keep 460 ns
(STOP_S in islark/characterise.py). The whole sign-off run of commit
34e7661 characterised every corner with these windows.
