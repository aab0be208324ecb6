..
   ----------------------------------------------------------------------------
   layout.rst -- drawn core, floorplan and figures
   ----------------------------------------------------------------------------

==================================
vco_core layout
==================================

1 Design
========

The drawn core holds both transconductors with their mirrors and both
7-stage rings of the schematic vco_core, in one block of 89.45 um by
221.21 um. The script layout/vco_core.py draws it with klayout.db: every
MOSFET and high-resistance poly resistor is drawn on the kit's layers by the
script itself, and every connection is a wire placed by the script. Side A
(vinp) lies at negative x and side B (vinn) at positive x, about a centre
line at x = 0.

.. image:: vco_core_layout.png
   :width: 60 %

The transconductors fill the lower part of the block inside one guard
ring. From the bottom up they contain the mirror degeneration resistors,
the level-shift resistors, the 4 by 3 array of NMOS mirror units, the input
pair in its three n-wells, and the vdda n-well with the power-down
switches, the degeneration R_deg, the centre legs and the PMOS diodes. The two rings sit
above, each in its own guard ring, with ring B drawn once and ring A placed
as its mirror image about the centre line. The control voltages of each side
run up to its own ring on m3 trunks along the block's outer edge.

2 Floorplan and matching
========================

Every wide device is split into fingers, which LVS merges back. The input
pair, R_deg and the mirror devices of A and B are placed about a common
centroid, and the switches and source degeneration of each side are mirror
images about the centre line. The arrangement is given in the next table, A
and B naming the side of each finger or unit.

=================  =========================  ===============================  ===============================================
Device             Schematic, per side        Drawn, per side                  Arrangement
=================  =========================  ===============================  ===============================================
M1                 pfet_01v8_lvt 14/4         4 fingers of 3.5/4               A B B A, three n-wells (A, B, A), one dummy at each end
R_deg              res_high_po 0.69 x 80      6 segments of 13.335 um          ABBAABBAABBA in the vdda n-well
R_ls               res_high_po 0.69 x 430     16 segments of 26.875 um         ABBA eight times, under the array
Mn0                nfet_01v8_lvt 80/16        4 units of 20/16                 array rows 1 and 3, B A A B and A B B A
Mn1                nfet_01v8_lvt 20/16        2 units of 10/16                 array row 2, A B B A
Mp0                pfet_01v8_lvt 8/8          4 fingers of 2/8                 one diffusion, A A B B B B A A
Mc1, Mc2           pfet_01v8_lvt 4/8 each     2 fingers of 2/8 each            one diffusion, Mc1A Mc1B Mc2B Mc2A
Mcc1, Mcc2         pfet_01v8_lvt 2/1 each     2 fingers of 1/1 each            one island under each Mc drain, A B B A
Msw                pfet_01v8 4/0.15           2 fingers of 2/0.15              under the first segment of its R_deg chain
Rs0                res_high_po 0.69 x 12      2 segments of 6 um               ABBA, bottom row
Rs1a, Rs1b         res_high_po 0.69 x 24 each 4 segments of 12 um              ABBAABBA, bottom row
Mpdn               nfet_01v8 1/0.15           1 finger                         beside the guard ring, mirrored
Ring               7 stages                   one 2.4 um column per stage      order 0 6 1 5 2 4 3, A the mirror image of B
=================  =========================  ===============================  ===============================================

Each M1 n-well is tied to its own side's source through an n-tap, and the
tap is joined to the source columns in m1 as well, because LVS treats a
source fed only through a well as open. The dummies have gate, source, drain
and body on the source of their well, so LVS drops them. Each resistor
chain is joined at alternate ends, in m1 between neighbouring segments and
in m2 across the other side's, so every chain starts and ends at its bottom.
LVS merges each side's segments in series, so Rs1a and Rs1b match one chain
of four. R_deg sits in the vdda n-well, which is its body in the schematic,
and the other resistors on the substrate. The six R_deg segments of a side
add up to 80.01 um against the schematic's 80 um. LVS does not compare
resistor bodies, so the extracted lengths were read from the netlist: every
segment length above appears there as drawn.

In a ring, each stage is one column. The starving PMOS and the switch PMOS
sit above a channel of 1.84 um, and the switch NMOS, the starving NMOS and
its degeneration below it, the degeneration directly under its starving
device. One poly strip across the channel forms the gates of both switches,
and the tap that drives the stage is contacted on it where that tap's track
crosses. The strip is 0.6 um wide, the NMOS switch length, and narrows to
0.15 um just before the PMOS diffusion. A 0.14 um m1 riser on the NMOS
switch drain joins the PMOS switch drain by a short jog, both drains carrying
li only, and meets the stage's own tap on its track. The implants of the
starving rows are drawn as one piece each, since neighbouring stages sit
closer than their spacing. The channel
holds three m2 tracks at 0.6 um pitch, which the seven taps share. The folded
stage order keeps every tap within two stage pitches, and every tap wire is
stretched to the longest span (5.175 um), so every tap carries the same
wiring. The NAND's enable PMOS sits to the right of the switch PMOS of stage
0 and shares its drain through li, and its enable NMOS sits to the left of
the stage.

3 Guard rings, shields and supply branches
==========================================

A substrate tap ring surrounds the transconductors, and another surrounds
each ring. Inside the transconductor ring, substrate tap columns run
between the mirror units, a substrate tap row separates the array from the
resistor rows under it, and each ring has a substrate tap row above its
degeneration resistors. Every substrate tap is vssa, the only substrate
net of the block.

The rings are 29.2 um apart at their inner edges. A grounded stack of tap,
m1, m2 and m3 runs on the centre line between them, from the transconductor
guard ring to the top of the rings.

The supply ports are single m4 pads, vdda at the top and vssa at the
bottom. From each pad one m4 branch runs to ring A, one to ring B and one to
the transconductors, and the branches meet only at the pad. The ring
branches land on m4 rails laid over each ring's vdda tap rail and over its
bottom guard.

4 Ports
=======

Every port is a pin with its label on metal in the top cell, as the table
gives.

=================  ======  ===============================================
Port               Layer   Place
=================  ======  ===============================================
vdda               m4      pad above the rings, on the centre line
vssa               m4      pad below the transconductors, on the centre line
vinp, vinn         m2      ends of the input buses, left and right edge
vbp, vbpc, pd      m2      ends of their buses, left edge
en                 m2      bus joining both NANDs, above the rings
tapa0 to tapb6     m2      on each tap wire, at the stage that drives it
=================  ======  ===============================================

5 Figures of the last run
=========================

The area and the wiring capacitance come from
``signoff run signoff/vco_core.toml --only drc,lvs,pex``, which passed DRC
in the kit's KLayout deck and in Magic's full rules, and matched 124 devices
and 84 nets in LVS. The coupling figures come from ``make coupling``, which
extracts the core with ``signoff extract signoff/vco_core.toml vco_core``
and reads build/extracted/vco_core.spice with ``python3 -m islark.coupling``.
``signoff sim signoff/vco_core.toml coupling --corner tt`` gives the same
figures from the netlist that sign-off extracts.

==================================  ==========  =========================================
Figure                              Value       Note
==================================  ==========  =========================================
vco_core.area_um2                   19787       bounding box, 89.45 um by 221.21 um
vco_core.wiring_fF                  1090        all wiring capacitance, capacitance only
coupling_ab_max_ff                  0           no capacitor joins an A tap to a B tap
==================================  ==========  =========================================

The tap_coupling row holds every A-to-B tap pair to at most 0.002 fF. The
extracted wiring capacitance of each tap, the sum of every capacitor on it,
is given below. Rings A and B give the same figures.

=====  ==========  =====  ==========
Tap    fF          Tap    fF
=====  ==========  =====  ==========
0      2.46        4      2.37
1      2.50        5      2.36
2      2.42        6      2.34
3      2.41
=====  ==========  =====  ==========

The taps are equal within 0.16 fF. Consecutive taps are coupled by 0.19 to
0.61 fF, the larger figures where their wires run side by side on
neighbouring tracks.

6 Rebuilding
============

The layout and its picture are rebuilt by make. ``make layout`` runs
layout/vco_core.py with ``$PYTHON_EXE`` into build/layout/vco_core.gds and
fails if ``PYTHON_EXE`` is unset or the GDS is not written. ``make
layout-png`` redraws doc/vco_core_layout.png from that GDS with
layout/vco_core_png.py. ``make coupling`` rebuilds the layout, extracts it
and prints the coupling figures above.
