Spurious HD2 from a coarse characterisation step
================================================

A characterisation run at tt with the level decks' transient at a 1 ns print
step (and so a 1 ns largest time step) gave ring fits with 0.15 and 0.11
transitions per clock of rms residual, against 0.02 at a 0.1 ns step. The
two rings of the nominal, symmetric core then differed by up to 0.3
transitions per clock at mirrored inputs, and the model read HD2 at
-48.6 dBc and SNDR at 47.7 dB, where the same core characterised at 0.1 ns
gave HD2 at -93.1 dBc and SNDR 57.7 dB.

Cause
-----

The model takes each ring's frequency from its own fit, so any measurement
error that differs between the rings appears as a difference of their
curvatures. Even-order terms no longer cancel in y, and a few hundredths of
a transition per clock of such error already give HD2 near -60 dBc.

Fix
---

The level decks keep the 0.1 ns step, which bounds the time step through
every tap transition. The fit residual is printed with every
characterisation, so a noisy fit shows beside the figures it affects.
