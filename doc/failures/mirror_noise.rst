Mirror flicker noise over the limit
===================================

The first transconductor measured 165 uVrms input-referred at tt in the
gm_noise bench of that design, against 30 uVrms. Nearly all of it was flicker noise of the NMOS diode and of the
copy leg that feeds the PMOS diode.

Cause
-----

A mirror device's noise voltage reaches the input multiplied by
gm_n (R_deg + 1/gm1), which is about six here, while M1's own noise reaches
it one to one. A diode of 80 um2 was therefore far too small.

Fix
---

The NMOS diode is 80/16 and the copy leg 40/16, both with res_high_po source
degeneration, and the PMOS diode is 16/8. The ring's NMOS starving devices
carry matching degeneration so that the mirror ratio holds. In the sign-off
run of that design (commit 1b4230b) the gm_noise bench gave 19.9 uVrms at tt
and 21.8 uVrms at ff_hot, weighting the relative changes of the NMOS and
PMOS starving currents by one half each. The bench now takes each weight
from the ring's measured frequency sensitivity to its own starving current.
