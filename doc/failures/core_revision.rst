========================================
Core revision for margin, three attempts
========================================

The revision of vco_core for margin (Islark architecture, section 8.1) has
had three recorded attempts. None gives a core that meets every target of
that section on its schematic, so none has been drawn, and the released core
stays in the sign-off. The first attempt is recorded here as it was written;
the second and third follow it.

First attempt
=============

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

Second attempt
==============

What was tried
--------------

A linear transconductor with a level-shifted drain, and narrower PMOS
starving devices with wider NMOS ones for even edges: M1 as an lvt PMOS of
10/4 or 20/4 with R_deg of 99 or 97 um (about 46 kOhm), a 216 um res_high_po
between the NMOS diode's gate and M1's drain carrying the centre leg's 2 uA,
PMOS starving devices of 1.7 or 2.3 um and NMOS ones of 5.7 um with a 2.1 um
degeneration. A device sweep at the three corners (scratch deck, diode-wired
PMOS, 10 to 24 uA) set the sizes: the standard-Vt PMOS needs a Vsg of 1.28 V
or more at 10 uA and leaves no drop for R_deg at ss_cold and 1.62 V, while
the lvt device at 10/4 and 20/4 gives I/gm of 0.15 to 0.25 V at a Vsg of
0.75 to 1.07 V. This corrects the first attempt's note that no device of the
kit gives a gm R_deg of 2 at the released ratio of span to centre count: the
lvt device does, at a higher centre count.

The figures come from scratch characterisation decks on copies of the cells
in the build folder: the characterisation's nine levels and noise deck, both
full-scale levels at 1.62 V and 1.98 V, and tap 3 of both rings at +275 mV
(schematic core, analog top without the datapath). The scratch decks are not
in the repository, and the same figures of the third attempt's candidate
come from ``make revision``.

What was seen
-------------

The transconductor met its own targets: M1's margin at vin = 0.175 V was at
least 0.11 V over the supply range at every corner, gm R_deg at the common
mode at least 2.2, HD3 from the fits -64.5 to -72.3 dBc, and the change of
the code at +250 mV from 1.62 V to 1.98 V +3.5 to +8.8 % at 20/4 (+3.8 to
+13.9 % at 10/4). Four targets were missed. The transconductor noise of a
side rose from 15.5 to 20.6 uVrms at tt (characterisation's noise deck),
because the mirror's and the centre leg's noise reach the input through
R_deg + 1/gm, now 52 kOhm against 40 kOhm. The ring phase noise stayed near
55 to 66 uVrms at tt and ff_hot, because the centre count per unit of gain
rose with V_R + I/gm. The rise over fall time of tap 3 spread from 0.58 at
ss_cold to 1.20 at ff_hot with 2.3 um PMOS starving devices, and from
0.67 to 1.52 with 1.7 um. The 10/4 device gave 109 codes of span at
ss_cold on the schematic, about 89 extracted at the released ratio.

Cause
-----

A larger R_deg linearises M1 but multiplies every noise current that enters
vctl_n, and the rings' starving NMOS devices, at 0.8 um, had almost no
degeneration, so their flicker set the ring noise (96 to 100 % of the
estimate, from the noise deck's spectra of both starving devices).

Third attempt
=============

What was tried
--------------

Degenerated mirrors and a larger centre leg on the second attempt's
transconductor. The NMOS diode, the copy leg and the starving NMOS devices
carry four times the released I R drop (12, 2 x 12 and 8.4 um), which
lowers the diode's and the starving devices' noise currents by 1 + gm R_s; the
centre-leg bias devices grow to 8/16 from 2/4; R_deg falls to 80 um and M1
to 14/4 to hold the current at ff_hot; the level-shift resistor grows to
400 um for M1's margin. Scratch variants (same decks as the second attempt)
bounded two limits of this route:

- The level-shift resistor cannot exceed about 400 um at w = 0.69 um. At
  520 um the diode's drain falls within its saturation voltage at ss_cold,
  and the side's input noise rose to 28 to 100 uVrms there (gm_noise bench
  on scratch copies, 1 uA reference), against 14.3 uVrms at 300 um.
- The NMOS diode's degeneration raises vctl_n, so it and the level shift
  share M1's margin: six times the released drop (18 um) took vctl_n to
  0.85 V and left no room for a level shift within that limit.
- Starving NMOS devices of 8.5/1.2 at the same W/L raised the centre count
  at tt by more than a quarter and moved the edges further apart (rise over fall up to 2.1).
- A PMOS starving width of 2.65 um evened the edges at tt but raised the
  phase-step bound at ss_cold to 2.60 codes; wider switches (NMOS 2.5 um,
  PMOS 4 um) lowered the ratio at ss_cold further, to 0.60, and the
  bound there to 2.63 codes.

The sizes kept are in cells/revision (gm.spice and ring.spice, each size
with its reason), and ``make revision`` (runs/revision.toml) runs that
candidate's schematic at every corner through the sign-off's own benches,
with the revision's targets printed as rows that gate nothing.

What was seen
-------------

``make revision`` on the files of commit baf7078 (schematic core, 19.8
minutes on 8 cores, 113 CPU minutes) gave the figures below. Each target row
of runs/revision.toml gates nothing; the locked rows that its benches also
print are those of the specification.

=============================================  ==========  ======  =======  ======
Figure                                         Target      tt      ss_cold  ff_hot
=============================================  ==========  ======  =======  ======
Phase-step bound, codes                        <= 2.5      2.30    2.35     2.40
Rise over fall of the taps, least              >= 0.8      1.20    0.85     1.40
Rise over fall of the taps, greatest           <= 1.25     1.45    1.17     1.61
M1 Vsd - Vdsat at vin = 0.175 V, V             >= 0.1      0.290   0.286    0.0998
gm R_deg at the common mode, least             >= 2        2.56    2.68     2.37
Span change from 1.62 V to 1.98 V, %           +-10        +5.0    +1.3     +4.9
HD3, model, dBc                                <= -65      -73.6   -64.4    -66.7
Ring phase-noise share, uVrms (estimate)       <= 40       33.6    24.0     39.6
SNDR, model, dB                                >= 62       69.0    63.8     64.9
SNDR, mismatch pair, least, dB                 >= 62       67.4    62.9     62.0
Span at ss_cold, codes                         >= 100              156.1
Supply current at 1.8 V, uA                    <= 90       103.7
gm noise of a side, uVrms                      <= 30       15.32   14.94    16.64
Start-up after en, ns                          <= 100      409     39.5     373
=============================================  ==========  ======  =======  ======

The phase-step bound, the gain against supply, the span, gm R_deg and the
SNDR meet their targets on the schematic, and the gm noise is back to the
released schematic's figures (15.5, 15.4 and 16.6 uVrms, scratch
characterisation). Five are missed:

- Start-up: the rings start 409 ns after en at tt and 373 ns at ff_hot,
  against 100 ns, because the bias settles in 2.46 us instead of well
  within the bench's wait. The level-shift resistor, 185 kOhm, sits in the
  diode's loop with the mirror's gate capacitance, the second-order loop
  that the first attempt's note estimated, and it makes that loop slow.
  This misses a locked row of the specification, so ``make revision`` ends
  with an error.
- Supply current at tt: 103.7 uA against 90 uA (released 89.25 uA on the
  extracted core), from the wider starving NMOS devices.
- Rise over fall of the taps: up to 1.61 at ff_hot.
- HD3 at ss_cold: -64.4 dBc, and -64.3 to -64.9 dBc on the mismatch pair.
- M1's margin at ff_hot: 0.0998 V, on the target's edge before extraction.

The centre counts are 339, 185 and 474 transitions per clock at tt, ss_cold
and ff_hot against 240, 111 and 367 for the released schematic (scratch
characterisation), so the cost per simulated clock would rise by about 41 %
at tt and 29 % at ff_hot, more than the sign-off's 90-minute budget allows
at the released run's 77.9 minutes.


Cause
-----

The level-shift resistor, the only route to M1's margin that adds no
device kind, slows the bias loop past the start-up limit; a lower vctl_n
has to come from the diode itself (a wide lvt diode near weak inversion or
a native device, both in the first attempt's list) or from a capacitor
across the resistor that the loop's damping allows. The candidate buys its
linearity, its even event spacing and its lower noise with current and
ring rate. The starving NMOS devices are widened to
hold the span against a smaller gm, and the centre count per unit of gain
rises with V_R + I/gm, so the supply current and the centre counts at tt and
ff_hot grow, and with them the cost per simulated clock. The edges' spread
over the corners (rise over fall up to 1.6 at ff_hot against 0.85 at
ss_cold) is not set by the starving currents, whose ratio (NMOS over PMOS, noise
deck's probes) moves only from 0.92 at ss_cold to 1.10 at ff_hot in the
first variant of this attempt, but by the switches and the charge on
the starving devices' drains, and no width tried moved both ends at once.
HD3 at ss_cold stays between -63.7 and -67.7 dBc in every variant of this
and the second attempt, with gm R_deg from 2.2 to 4 at the common mode,
while tt reaches -76 dBc, which points at the slow ring's own
rate against current rather than the transconductor.

Where this leaves the revision
------------------------------

Three attempts are recorded, and the targets still missed are reported
with their best figures above. The candidate is not drawn, its
whole-circuit levels are not run, and the released core stays in the
sign-off with the phase_steps row pending. The next step for the
revision would be the ring: a stage whose starving devices do not share
charge into the tap (or a ring current per unit of gain held by a lower
tap load instead of wider NMOS devices), and a ring-only sweep of rate
against current at ss_cold to separate its curvature from the
transconductor's.
