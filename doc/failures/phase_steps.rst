Uneven SAFF event spacing and the function margin
=================================================

What was seen
-------------

In the sign-off run of commit c86bd3e the function figure at ss_cold, the
largest departure of one clock's code from its level's mean over the five
DC levels, was 2.925 codes against the specification's 3 codes. It was 2.075
at tt and 1.65 at ff_hot. The first drawn design gave 2.05 at ss_cold. With
even phase steps, one clock's code stays within 2 codes of the mean.

Cause
-----

SAFF k decides on tap k against tap k + 1. Each ring's phase is therefore
read as the count of the crossings of those seven pairs, 14 in a ring
period. A stage's fall is starved by its NMOS device from vctl_n, and its
rise by its PMOS device from vctl_p, which the transconductor's copy leg
sets to follow the same current. The rise is the faster edge. In a scratch
copy of the ss_cold level deck at -250 mV (see below), the taps of the slow
ring rose from 20 to 80 % of the supply in 2.7 to 3.1 ns and fell in 9.1 to
9.2 ns; those of the fast ring took 1.7 to 1.9 ns and 4.4 to 4.5 ns. The
ring weights of the gm_noise bench agree: 0.72 to 0.76 for the NMOS
starving current and 0.11 to 0.18 for the PMOS one, so the falls set most
of the period. A crossing of a rising tap and a falling one lies nearer the
faster edge. The two crossings on either side of each rising edge therefore
come close together, and the 14 events alternate short and long steps.

``make steps`` (recorded run on the circuit of commit c86bd3e,
``python3 -m islark.steps``)
ran both full-scale levels at each corner. Each level was one single-thread
job of 1.2 us on the analog top, with every load of the whole circuit but
the datapath, the core extracted and reltol 1e-4. The run measured the
steps below, in units of each ring's mean step; the figures of the two
levels mirror each other within 0.001. W is a ring's reading-error width: 1
plus the spread of its events about an even grid, and 1 for even events.

=========  ================  ===========  ==========  =====  ==============
Corner     Ring              Transitions  Short and   W      Bound
                             per clock    long step          (codes)
=========  ================  ===========  ==========  =====  ==============
tt         slow              172.77       0.529,      1.626  3.14
                                          1.460
tt         fast              246.82       0.604,      1.514
                                          1.381
ss_cold    slow              69.48        0.429,      1.735  3.32
                                          1.578
ss_cold    fast              124.04       0.519,      1.587
                                          1.472
ff_hot     slow              279.52       0.603,      1.525  2.98
                                          1.372
ff_hot     fast              364.19       0.662,      1.451
                                          1.316
=========  ================  ===========  ==========  =====  ==============

A code is the advance of ring B less that of ring A over one clock, each
read with an error between -W and W. One clock's code can therefore lie as
far as W_A + W_B from the mean code: the bound in the table. Where the
rings' fractional advances line up, that is 3.14 codes at tt and 3.32 codes
at ss_cold, over the specification's 3 codes. The five levels of the dc bench
met the row because none of their clocks fell on the worst alignment. At
another input or start phase, at tt or ss_cold, one clock's code can depart
from the mean by more than 3 codes.

The scratch copy was the sign-off level deck at ss_cold and -250 mV, the
same header and extracted netlist, run outside any make target for one
20-clock job with every tap and SAFF output saved. Every SAFF word that the
datapath latched in it was a valid ring state, so no SAFF bubble adds to the
error. Whether an event just after a clock edge was counted depended on the
event: in the slow ring, one 0.85 ns after the edge was counted while one
0.75 ns after was not, and one 1.22 ns after was counted while one 1.23 ns
after was not. The SAFFs' sampling instant thus moves by about 0.5 ns from
event to event, under a tenth of the slow ring's 5.6 ns mean step, so the
spacing of the crossings sets the figure.

A rerun of the sign-off dc bench at ss_cold on the same commit
(``signoff sim signoff/islark.toml dc --corner ss_cold``) repeated the
sign-off figures exactly: 2.925 codes, a span of 110.175 codes and 0.499 %
agreement. Both -250 mV jobs held one clock of -58 about a mean of -55.075,
and each +250 mV job one of +58. The scratch copy, whose deck differs only
in its saved vectors, gave -54 to -56 in the same job. Which clock meets
the worst alignment, and how close it comes, thus moves with differences as
small as the solver's.

The steps bench also prints the reach, the largest departure of one
clock's code from its mean over every start phase of the two rings at their
measured advances. Each ring's events are taken as its measured pattern of
14 offsets repeating at its mean step, and the fewest and the most events
that one clock (390.625 ns) can hold are counted at every start phase. The
two rings' phases are independent, so with the mean code mu the reach is
the larger of most_B - fewest_A - mu and mu - (fewest_B - most_A). The run
``signoff sim signoff/islark.toml steps --corner tt,ss_cold,ff_hot -j 3
--out build/signoff/steps`` on the circuit of commit 114440b repeated the
advances and bounds of the table above and gave the reach below. The two
levels of each corner agree within 0.001 code.

=========  ====================  ========  ========
Corner     Advances              Bound     Reach
           (transitions per      (codes)   (codes)
           clock)
=========  ====================  ========  ========
tt         172.77, 246.82        3.14      2.05
ss_cold    69.48, 124.04         3.32      2.44
ff_hot     279.52, 364.19        2.98      1.33
=========  ====================  ========  ========

The reach is under 3 codes at every corner, but it depends on the
fractional parts of the two advances, which move with the input and with
differences as small as the solver's. The dc bench's worst clock at ss_cold
departed by 2.925 codes, more than the steps run's reach there. Its mean
code at -250 mV was -55.075 against the steps run's -54.56, and its rings
ran at other advances. The bound holds for every advance, and the
phase_steps row judges the bound.

Fix, not made
-------------

Equal rise and fall slews make the events even, and the bound falls to
about 2 codes. That needs a PMOS starving current near the NMOS one, from a
smaller ratio in the copy leg or the ring's PMOS devices. With the falls
no longer setting most of the period, the frequency for a given NMOS
current falls, and with it the gain: by about a third, as an estimate from
the slews above, which would take the span at ss_cold under its 80 codes unless the
ring currents rise too. The change therefore moves the core's gain, supply
current, noise, curvature, start-up and ring lock, and its layout, and it
was not attempted in this step. The function rows were met in every run
so far, and the datasheet lists the margin as an open item. The phase_steps
row holds the bound to 3 codes at every corner, and stands in the pending
list until the core revision evens the edges.
