=======================================
Core revision for margin, five attempts
=======================================

The revision of vco_core for margin (Islark architecture, section 8.1) has
had five recorded attempts. The first four give no core that meets every
target of that section on its schematic. The fifth meets every target on
its schematic, two of them by less than 1 %, and its span at ss_cold is
likely to fall under its floor once extracted. None has been drawn, and the
released core stays in the sign-off. The first attempt is recorded here as
it was written; the second to fifth follow it.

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
  within the bench's wait. This note first laid the slow settling to the
  level-shift resistor; the fourth attempt traced it instead to the
  centre-leg bias devices, whose gate area on vbp, 16 times the released,
  the bias cell's 1 uA reference charges slowly (see there). This misses a
  locked row of the specification, so ``make revision`` ends with an
  error.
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

The centre-leg bias devices, grown to 8/16 against their flicker, load
vbp with 16 times the released gate area, which the bias cell's 1 uA
reference charges too slowly for the start-up limit (traced in the fourth
attempt, which met the start-up row with those devices at 4/8 and a larger
level-shift resistor; this cause first named the resistor). The
candidate buys its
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

Where the third attempt left the revision
-----------------------------------------

Three attempts were recorded, and the targets still missed are reported
with their best figures above. The candidate is not drawn, its
whole-circuit levels are not run, and the released core stays in the
sign-off with the phase_steps row pending. The next step for the
revision would be the ring: a stage whose starving devices do not share
charge into the tap (or a ring current per unit of gain held by a lower
tap load instead of wider NMOS devices), and a ring-only sweep of rate
against current at ss_cold to separate its curvature from the
transconductor's.

Fourth attempt
==============

What was tried
--------------

The third attempt's candidate with its start-up, supply-current, edge and
noise misses each taken in turn. The variants below ran as scratch copies
of cells/revision through runs/revision.toml (``signoff sim`` with the
benches named, tt, ss_cold and ff_hot, schematic core); those copies are
not in the repository, and the sizes kept are in cells/revision, whose
figures come from ``make revision`` below. Each variant adds its change to
the one that it names.

==  ==========================================  =====  ==========  =====  ======  ========
ID  Change                                      Idd    Rise over   Steps  Ring    HD3
                                                tt,    fall,       most,  noise   ss_cold,
                                                uA     range       codes  ff_hot  dBc
==  ==========================================  =====  ==========  =====  ======  ========
A   candidate; bias devices of the centre leg   96.2   0.82-1.54   2.40   44.6    -65.2
    4/8, level shift 430 um, starving PMOS
    1.85/0.8, NMOS 4.6/0.8 with 10.4 um
B   A; copy leg 20/16 with 2 x 24 um, PMOS      87.9   0.80-1.51   2.40   44.5    -64.5
    diode 8/8 (half the copy current)
C   B; starving devices at L = 1.0 (PMOS 2.3,   90.5   1.01-1.80   2.50   36.4    -66.0
    NMOS 5.75)
D   B; lvt PMOS switches                        100.5  0.96-1.47   2.63   43.4    -63.3
E   B; PMOS switches at L = 0.15                99.3   0.74-1.21   2.65   43.5    -65.9
F   E; starving PMOS 2.3/1.0, NMOS 5.2/1.0      101.6  0.85-1.32   2.53   37.5    -67.2
G   F; NMOS switches at L = 0.5                 99.1   0.77-1.19   2.56   37.6    -67.6
H   G; starving NMOS at L = 1.2                 99.2   0.76-1.16   2.60   37.8    -67.5
I   H; starving PMOS 2.0/1.1, NMOS 4.5/1.3      90.7   0.83-1.32   2.49   40.2    -67.0
J   I; starving PMOS 1.85/1.1                   88.9   0.90-1.44   2.46   40.6    -67.7
K   J; NMOS switches at L = 0.6                 87.9   0.85-1.34   2.44   40.6    -67.4
==  ==========================================  =====  ==========  =====  ======  ========

Variants A and B ran every bench of runs/revision.toml, the others idd,
steps and model. Idd is at tt; the rise over fall spans every corner, both
rings and both full-scale levels; steps is the largest phase-step bound of
the three corners; ring noise is the model's estimate at ff_hot, its
largest corner; HD3 is at ss_cold, its worst corner in every variant.

What was seen
-------------

- Start-up: A met the locked row at every corner. Its bias settles
  in 1.16 us at tt (start-up bench; 2.46 us in the candidate) and its
  rings start 24.0, 48.8 and 16.6 ns after en at tt, ss_cold and ff_hot
  (candidate 409 ns at tt), although its level-shift resistor is larger.
  The centre-leg bias devices' gate area on vbp, not the resistor, had
  slowed the bias.
- Supply current: half the copy leg's current, with the PMOS diode halved
  so that the starving PMOS current stays as it was, saves 8.3 uA at tt
  (B, 87.9 uA) and raises the gm noise of a side from 15.7 to 16.9 uVrms at
  tt and from 16.8 to 18.5 uVrms at ff_hot.
- Ring noise follows the starving devices' area: narrowing them at
  L = 0.8 for current (A) raised it to 44.6 uVrms at ff_hot, and the same
  W/L at L = 1.0 (C) lowered it to 36.4 uVrms.
- Edges: the rise over fall grows from ss_cold to ff_hot. A stronger PMOS
  switch (E, L = 0.15) took each corner's least ratio to 0.81 times B's at
  ff_hot, 0.87 times at tt and 0.92 times at ss_cold, so the standard-Vt
  PMOS switch at 0.35 um limits the rise most where the starving current
  is highest. An lvt PMOS switch (D) narrowed the spread but raised the
  ratio and the phase-step bound. A stronger switch raises the ring's
  rate, its gain (420 codes per volt at tt in E against 282 in B), the
  supply current and the centre count, which the narrower starving
  devices of I to K bring back (centre counts of K 257, 154 and 324
  transitions per clock at tt, ss_cold and ff_hot, scratch run, against
  278, 152 and 387 for B). A longer NMOS switch (G, K) lowered the ratio
  about alike at every corner, and narrowing the starving devices (I, J)
  raised it.
- Phase steps: the lvt PMOS switch (D) and the stronger PMOS switch with
  the wider starving devices (E to H) bound the steps above 2.5 codes, and
  the narrower starving devices of I to K bring the bound back to 2.44 to
  2.49 codes. The bound is not set by the edge ratio alone: H's ratios lie
  within 0.76 to 1.16, nearer 1 than B's 0.80 to 1.51, and its bound is
  2.60 codes at ss_cold against B's 2.40.

The sizes kept are variant K, in cells/revision (each size with its
reason). ``make revision`` on commit 35a4308 (schematic core, every row at
its own corners, 12.6 minutes of wall time on 8 cores) gave the figures
below. It ran the mismatch pair at tt only, the corner of the
specification's stretch row; the SNDR of the pair at ss_cold and ff_hot
comes from the run of the same devices on commit dec1b66, whose target
still held every row at all three corners, and which gave the same
figures wherever both ran, and the supply current at ff_hot, 154.6 uA,
against a limit that the specification sets at tt only. The
sndr_pair_target row of runs/revision.toml, added after both runs, holds
the pair at every corner.

=============================================  ==========  ======  =======  ======
Figure                                         Target      tt      ss_cold  ff_hot
=============================================  ==========  ======  =======  ======
Phase-step bound, codes                        <= 2.5      2.37    2.44     2.41
Rise over fall of the taps, least              >= 0.8      1.12    0.85     1.17
Rise over fall of the taps, greatest           <= 1.25     1.34    1.15     1.33
M1 Vsd - Vdsat at vin = 0.175 V, V             >= 0.1      0.333   0.307    0.140
gm R_deg at the common mode, least             >= 2        2.57    2.68     2.37
Span change from 1.62 V to 1.98 V, %           +-10        -5.4    -5.7     -7.3
HD3, model, dBc                                <= -65      -77.0   -67.4    -68.3
Ring phase-noise share, uVrms (estimate)       <= 40       35.2    25.6     40.6
SNDR, model, dB                                >= 62       69.1    66.0     65.6
SNDR, mismatch pair, least, dB                 >= 62       69.1    66.0     64.0
Span at ss_cold, codes                         >= 100              131.5
Supply current at 1.8 V, uA                    <= 90       87.9
gm noise of a side, uVrms                      <= 30       20.0    18.6     21.7
Start-up after en, ns                          <= 100      26.1    48.1     19.8
=============================================  ==========  ======  =======  ======

The start-up row, the supply current, the phase-step bound, M1's margin,
gm R_deg, HD3, the SNDR on both mismatch samples, the gain against supply
and the span meet their targets on the schematic. Two are missed, both
by little: the taps' rise over fall reaches 1.34 at tt and 1.33 at
ff_hot against 1.25, and the ring phase-noise share 40.6 uVrms at ff_hot
against 40. The span at ss_cold, 131.5 codes, keeps about 108 codes at
the released ratio of extracted to schematic span. The gain against
supply now falls with the supply (the third candidate's rose by 1.3 to
5.0 %). The gm noise of a side, 18.6 to 21.7 uVrms, is above B's 16.5 to
18.5 uVrms and within its 30 uVrms limit. The centre counts, 257, 154 and 324 transitions per clock at tt,
ss_cold and ff_hot (scratch run of K), are 7 % above, 39 % above and 12 %
below the released schematic's 240, 111 and 367, so the cost per
simulated clock would stay near the released run's at tt and ff_hot.

Cause
-----

Both misses come from the ring's starving devices. Their W/L sets the ring
current and with it the supply current and the centre count, their gate
area the flicker, and the ratio of their currents, with the switches, the
edges. With the supply current held under 90 uA at tt their W/L has
little room, so the ring noise can only gain from a longer device at the
same W/L: from
H to I the narrower devices took the supply current from 99.2 to
90.7 uA and the ring noise from 37.8 to 40.2 uVrms. The short PMOS switch
narrowed the edges' spread over the corners, from 0.80 to 1.51 in B to
0.85 to 1.34 in K, but the window of 0.8 to 1.25 still needs its level
set within a few percent, and each step tried from I to K (a narrower
PMOS starving device, a longer NMOS switch) moved it by 6 to 9 %.

Where this leaves the revision
------------------------------

Four attempts are recorded, and the two targets still missed are reported
with their best figures above: the edges at 1.34 (K; H reached 0.76 to
1.16 at 99.2 uA) and the ring noise at 40.6 uVrms (K; 36.4 uVrms in C at
90.5 uA). The candidate is not drawn, its whole-circuit levels are not
run, and the released core stays in the sign-off with the phase_steps row
pending. The next step would be K with its NMOS starving device longer
at the same W/L (ring noise) and its PMOS switch a little wider (edges),
then the redraw and extraction, which decide every target.

Fifth attempt
=============

What was tried
--------------

The fourth attempt's candidate (K) with its edges and ring noise taken in
turn. The variants below ran as scratch copies of cells/revision through
runs/revision.toml (``signoff sim`` with idd and steps, tt, ss_cold and
ff_hot, schematic core); those copies are not in the repository. Each
variant adds its change to the one that it names. Ring noise is the
model's estimate at ff_hot, run for L and O alone and for S within
``make revision``, whose run also gives S's row.

==  ==========================================  =====  ============  =====  ======
ID  Change                                      Idd    Rise over     Steps  Ring
                                                tt,    fall, range   most,  noise
                                                uA                   codes  ff_hot
==  ==========================================  =====  ============  =====  ======
L   K; NMOS starving degeneration 14 um         86.8   0.760-1.149   2.570  39.4
M   K; degeneration 17.3 um, the NMOS diode's   85.8   0.698-1.019   2.697
    own ratio
N   K; NMOS starving 5.2/1.5, PMOS switches     89.5   0.971-1.551   2.524
    3.5 um wide
O   L; PMOS starving 1.75/1.1                   85.6   0.803-1.221   2.504  39.7
P   L; PMOS starving 1.9/1.2                    85.5   0.824-1.261   2.471
Q   L; PMOS starving 1.83/1.15                  86.0   0.811-1.238   2.496
R   Q; NMOS starving 4.85/1.4                   86.5   0.859-1.315   2.454
S   P; degeneration 14.5 um                     85.3   0.812-1.237   2.496  38.1
T   R; degeneration 16 um                       85.8   0.813-1.219   2.512
U   R; PMOS starving 1.9/1.2, degeneration      85.5   0.815-1.220   2.504
    16.5 um
V   R; degeneration 17.3 um                     85.7   0.787-1.165   2.553
==  ==========================================  =====  ============  =====  ======

What was seen
-------------

- Within a corner the slow ring's rise over fall is the lower in each of
  L to Q and S, whose figures were read ring by ring (K's least and greatest lay at 1.12 and
  1.34 at tt and at 0.85 and 1.15 at ss_cold, where the two rings' counts
  differ most). More degeneration under the NMOS starving device,
  towards the NMOS diode's own ratio of degeneration to W/L, narrowed the
  spread over both rings and corners from 1.58 times (K) to 1.51 (L) and
  1.46 (M), and lowered the whole range by 11 to 24 %, so the PMOS
  starving device was narrowed or lengthened to set the level again (O to
  Q).
- The phase-step bound is least near a rise over fall of 1.1 to 1.3, not
  1: at tt in L the fast ring's share of the bound was 1.17 codes at a
  ratio of 1.15 and the slow ring's 1.26 codes at 0.97. The bound at ss_cold, set by the slow
  ring there, therefore meets 2.5 codes only where that ring's ratio
  stays above about 0.81, while the fast ring's ratio at tt must stay
  under 1.25.
- A longer NMOS starving device at the same W/L (R) raised the ratio by
  6 % and took the fast ring at tt to 1.31. With more degeneration to bring
  it back (T, U, V) the ratios fit the window with the most room (T, 0.813
  to 1.219), but the bound at ss_cold stayed above 2.50 codes.
- Ring noise follows the degeneration and the PMOS area: 40.6 uVrms in K,
  39.4 in L, 39.7 in O with a narrower PMOS, and 38.1 in S.
- Each step of degeneration lowers the span: the span at ss_cold from the
  steps bench's counts was 125.8 codes in L and 121.1 in M.

The sizes kept are variant S, in cells/revision (each size with its
reason); Q also met the phase-step and edge targets, and S was kept for its
larger PMOS gate area and degeneration, which lower the ring noise.
``make revision``, run on the devices of commit 8ab2429 in a
scratch worktree before that commit (the same netlist, only the size
comments written after it), every row at its own corners, gave:

=============================================  ==========  ======  =======  ======
Figure                                         Target      tt      ss_cold  ff_hot
=============================================  ==========  ======  =======  ======
Phase-step bound, codes                        <= 2.5      2.39    2.50     2.35
Rise over fall of the taps, least              >= 0.8      1.04    0.81     1.09
Rise over fall of the taps, greatest           <= 1.25     1.24    1.07     1.22
M1 Vsd - Vdsat at vin = 0.175 V, V             >= 0.1      0.333   0.307    0.140
gm R_deg at the common mode, least             >= 2        2.57    2.68     2.37
Span change from 1.62 V to 1.98 V, %           +-10        -5.3    -4.3     -7.8
HD3, model, dBc                                <= -65      -74.6   -68.1    -68.4
Ring phase-noise share, uVrms (estimate)       <= 40       33.0    24.4     38.1
SNDR, model, dB                                >= 62       68.9    66.5     65.8
SNDR, mismatch pair, least, dB                 >= 62       68.9    66.4     63.9
Span at ss_cold, codes                         >= 100              120.2
Supply current at 1.8 V, uA                    <= 90       85.3
gm noise of a side, uVrms                      <= 30       19.7    18.5     21.4
Start-up after en, ns                          <= 100      28.8    52.2     22.1
=============================================  ==========  ======  =======  ======

The phase-step bound at ss_cold is 2.4955 codes and the greatest rise over
fall 1.2365, so both are met by less than 1 %. The centre counts are 233,
142 and 291 transitions per clock at tt, ss_cold and ff_hot (model
characterisation of this run), against the released schematic's 240, 111
and 367, so the cost per simulated clock would stay near the released run's
or under it, but for ss_cold.

Cause
-----

To first order the rise over fall follows the ratio of the two starving
currents, and with K's degeneration the NMOS current grew faster than the PMOS current
from the slow ring to the fast one, so the ratio spread with the ring
current over the full-scale range. Degeneration nearer the diode's own
ratio narrows that spread, but it also takes away the expansion that gave
part of the span. The window of 0.8 to 1.25 is 1.56 times wide, and S's
ratios spread 1.52 times, so the level, set by the PMOS starving device,
has about 1 % of room.

Where this leaves the revision
------------------------------

S meets every target on its schematic, but with no margin on the phase
steps and the edges, and with less span: 120.2 codes at ss_cold against
131.5 in K, so at the released ratio of extracted to schematic span, which
the fourth attempt's figure of 108 codes used, it would keep about 99 codes
against the floor of 100. It is not drawn, its whole-circuit levels are not
run, and the released core stays in the sign-off with the phase_steps row
pending. The next step would be S with both starving devices about 5 %
wider at the same lengths, which keeps their ratio and spends some of the
4.7 uA left under 90 uA at tt on the span, then the redraw and extraction,
which decide every target.
