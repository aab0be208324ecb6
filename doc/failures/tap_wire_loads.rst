Tap wiring that slowed the rings
================================

With its tap loads evened out by grounded lines, the drawn core put 6.56 to
7.12 fF of wiring on each tap (`make coupling`, which runs `signoff extract`
and `python3 -m islark.coupling`). With that extracted core in the dc bench,
the whole-circuit span at ss_cold fell from 109 to 75.6 codes, against a
limit of 80. The slow ring (ring A at +250 mV and ss_cold) fell from 84 to 61
transitions per clock, too slow to start within 100 ns. The ring counts come
from one-off transients of the analog top without the datapath at +250 mV,
run outside the repository, whose span estimate agreed with the dc bench
within 0.6 code on both the schematic and the extracted core.

Cause
-----

A tap node carries about 25 fF of its own: the next stage's gates, the SAFF
inputs, the tap buffer, the stage's drains and the top level's 4 fF estimate
of the wire from the core's edge to the SAFFs. Another 7 fF of wiring slowed
the rings by about 30 %.

The wiring had grown while the tap loads were being evened out. An earlier
extraction gave 3.90 to 4.34 fF per tap, with taps 2 and 3 coupled by
1.27 fF where most neighbouring taps had about 0.53 fF, because the folded
stage order let neighbouring m2 tracks 0.6 um apart overlap over different
lengths. To even this out, every tap wire was stretched to one length on its
own track, a grounded m2 line was run between every two tap wires (1.2 um
pitch) and a grounded m1 riser between every two stages. Both risers of every
stage crossed all seven tracks, 9 to 13 um of m1 each. The loads came out
equal within 0.56 fF, but about 2.6 fF heavier each.

Fix
---

The switch NMOS and PMOS of each stage now face each other across a channel
of 1.84 um that holds three m2 tracks at 0.6 um pitch. One poly strip forms
both switch gates and is contacted where the input tap's track crosses it,
and a 0.14 um m1 riser joins the two drains, which carry li only. The seven
taps share the three tracks, each tap wire is stretched to the longest span
(5.175 um) so all carry the same wiring, and the grounded lines between taps
were removed. The stage pitch went from 3.2 to 2.4 um. The grounded shield on
the centre line between the rings, the guard rings and each ring's own supply
branch are kept.

`make coupling` now gives 2.19 to 2.33 fF per tap and no capacitor between
an A tap and a B tap, and `signoff run signoff/vco_core.toml --only
drc,lvs,pex` passes DRC in both decks, LVS and extraction. R_deg was
shortened from 102 to 88 um at the same time, which raises the current of
each side by about 16 %. In the CI run of commit b7a90c8 the dc bench on
this core gave a span of 120.75, 103.4 and 123.75 codes at tt, ss_cold and
ff_hot.
