Core revision for margin, first attempt
========================================

What was seen
-------------

The revision of vco_core for margin (Islark architecture, section 8.1) was
not completed in this step, and the released core stays. The revised core
must meet every target of that section at once on the extracted core, and
no row may lose its released margin. This first attempt explored the ring
and the transconductor on the schematic and stopped before a revised cell,
its layout or any sign-off run. The figures below come from scratch decks
run with ``signoff sim`` on copies of the cells in the build folder (tt,
ss_cold and ff_hot headers of the locked corners, schematic core, analog top
with every load but the datapath). Those decks and copies are not kept in
the repository, so no make target repeats them.

Ring edges
----------

The PMOS starving devices were narrowed from 3.4 um at L = 0.8 um, every
other size held, and the taps of ring A (slow) and ring B (fast) were read
at +250 mV and tt (20 to 80 % of the supply, tap 3).

=====================  ==============  ==============  ==================
PMOS starving width    Rise over fall  Rise over fall  Transitions per
(um)                   ring A          ring B          clock, A and B
=====================  ==============  ==============  ==================
3.4 (released)         0.41            0.50            196, 286
2.4                    0.54            0.66            183, 265
1.7                    0.73            0.91            167, 240
1.2                    1.03            1.30            149, 210
=====================  ==============  ==============  ==================

A width near 1.4 um puts both rings within the 0.8 to 1.25 target
(interpolated, not run), so the
edge target is within reach of the ring alone. It costs about a fifth of the
centre count, and with it a fifth of the span (about 88 codes at ss_cold
from the released 110, if that corner moves alike), unless the ring current
rises. A wider NMOS
starving device (5.7 um, degeneration 2.1 um) with the PMOS at 1.7 um gave
1.15 and 1.45 at 221 and 306 transitions per clock, and 93.8 uA of supply
current against the 90 uA target.

Transconductor
--------------

Operating points of the released transconductor (scratch deck, en low)
repeat the architecture's figures: M1's Vsd less its saturation voltage at
vin = 0.175 V and 1.98 V is -0.008 V at ff_hot, 0.128 V at tt and 0.240 V at
ss_cold, and gm R_deg at the common mode is 0.89 to 1.43 over the corners and the
supply.
That margin is close to vin + (Vsg - Vdsat) - vctl_n, and in strong
inversion Vsg - Vdsat of M1 (5/4, lvt) is 0.48 V at ff_hot.

The span and the centre count tie the linearity to the simulation cost. A
side's count moves by K / (R_deg + 1/gm) per volt, K being transitions per
clock per ampere, while its centre count is K I. So the span over the
centre count is 0.5 V / ((V_R + I/gm)(1 + centre share)), and at the
released span and centre count V_R + I/gm stays near 0.64 V at tt whatever
the sizes. A larger gm R_deg at that sum needs M1 in moderate inversion with
Vsg near 1 V, which no device of the kit gives. The lvt device at 64/4 and
15 uA has Vsg 0.66 V, Vdsat 0.18 V and I/gm 0.11 V (device sweep, tt), so
V_R rises to about 0.83 V at tt. Holding the span at ss_cold then needs
about 12 uA per side there and 32 uA at ff_hot, near 466 transitions per
clock against the released 322, by hand from the released K of each corner.
The cost per simulated clock grows with the transitions, so the dc level at
ff_hot would log about 42 minutes against the 45-minute job limit, and the
sign-off run would exceed 90 minutes.

Moderate inversion also lowers Vsg - Vdsat, to about 0.38 V at ff_hot, so
vctl_n must fall to near 0.45 V for the saturation target. Three ways were
measured or worked out.

- An lvt NMOS diode near weak inversion (320/8) sits at 0.46 V with 20 uA
  at tt and gives 1.3 times the current noise of the released diode
  (integrated 0.5 Hz to 10 kHz), but every ring starving device must then
  have a like W/L, about eight times its released width.
- A native 5 V NMOS (nfet_05v0_nvt, 80/16 with a 6 um res_high_po) sits at
  0.35 to 0.44 V over the corners with 0.6 times the released diode's
  current noise. It moves the ring's NMOS starving devices to thick-oxide
  native devices as well, with their spacing rules in the layout.
- A resistor between the diode's gate and M1's drain, carrying the centre
  leg's 2 uA, lowers M1's drain by 0.3 V at 150 kOhm and leaves the mirror's
  current and noise as they are. Its pole with the mirror's gate capacitance
  gives a second-order loop with a damping near 0.5 (hand estimate,
  5 pF of gate and 0.3 pF at the drain).

Cause
-----

At the 1.62 V supply and the 0.425 V top of the input range, M1's Vsg and
V_R share about 0.9 V at ss_cold, and the corner spread of both sets the
spread of the ring current. The released core spends its margin on a small
V_R and a large I/gm, which keeps the currents at ff_hot low and the
simulation within its budget. A linear transconductor widens that spread,
so its span at ss_cold costs centre count at ff_hot.

Fix, not made
-------------

The next attempt should pair the level-shift resistor (saturation, no new
device kind) with the narrower PMOS starving devices (even edges), and size
M1 and R_deg for gm R_deg of 2 at ss_cold with the least added current at
ff_hot. The whole-circuit cost at ff_hot then needs its own saving, for
example dc levels split into more and shorter jobs. This was the first
recorded attempt. Every target of the revision stays open, and the phase
step row stays in the pending list with the released core.
