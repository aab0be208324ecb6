gm_noise deck without the SAFF cell
===================================

In a clean-clone CI run of an earlier state of these sources, not kept in
history, the gm_noise bench gave no
figure at any corner: ngspice stopped on ``unknown subckt ... saff`` in the
deck that ``islark.deck`` had composed.

Cause
-----

As a plain deck, gm_noise had every cell of the configuration in the
netlist that signoff gave it. As a bench command it gets only the cells
that its ``cell`` list names, and that list named vco_core and bias, while
the deck's ring replica loads its taps with SAFFs. The deck was not run
through ``islark.deck`` before that CI run.

Fix
---

The gm_noise bench lists vco_core, bias and saff. ``signoff sim`` of the
bench then gave 17.18, 16.85 and 18.72 uVrms at tt, ss_cold and ff_hot on
a later state of the sources, also not kept, the figures of the plain deck.
