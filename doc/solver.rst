..
   ----------------------------------------------------------------------------
   solver.rst -- solver settings and run length of the level decks
   ----------------------------------------------------------------------------

=================================================
Solver settings and run length of the level decks
=================================================

1 Design
========

Every whole-circuit bench level is one single-thread ngspice transient of
the analog top with the datapath in d_cosim, at xtrtol 2. ngspice 45 on this
machine is built with KLU, but its default linear solver is Sparse 1.3, and
every bench uses that default. KLU is kept on a bench only where it is
measured faster with the same figures, and it can never serve a bench that
runs ``.noise``, which ngspice refuses under KLU.

2 Measurement
=============

One level of the dc bench (+250 mV, tt, 44 clocks of which clocks 4 to 43
are taken) was run twice at the same time on the same machine, while other
simulations loaded it. Both decks were written by ``islark.levels`` from
``benches/dc_level.sp`` with the sign-off header and cell netlist that
``signoff sim`` hands to the dc bench at tt, on the schematics of commit
c20d7ee. The second deck differs from the first only by ``.option klu``.
Each ran as ``/usr/bin/time -v ngspice -b level.sp`` under the sign-off
``.spiceinit`` (one thread).

3 Results
=========

The results of the two runs are given in the next table. The CPU time is
the user time reported by ``/usr/bin/time``, and agrees with ngspice's own
total analysis time within 1 s.

================================  ============  ============
Figure                            Sparse 1.3    KLU
================================  ============  ============
Mean code over 40 clocks          64.475        64.450
Sum of the 40 codes               2579          2578
Largest departure from the mean   1.525         1.550
CPU time (s)                      1340          1040
CPU per simulated clock (s)       30.5          23.6
================================  ============  ============

The two means differ by 0.025 code, well within 0.1 code. Thirty-one of the
40 clocks gave the same code and the other nine differed by one code, so
the accumulated phase of the two runs parted by one ring transition over
15.6 us. KLU took 22 % less CPU time than Sparse 1.3.

4 Use
=====

The measurement supports ``.option klu`` in the whole-circuit level decks.
It covers the +250 mV level at tt only, so the -250 mV level and the other
corners are not measured, and neither are the ramp decks nor the analog top
without the datapath, on which an earlier trial at default tolerances ran
KLU at twice the CPU time of Sparse 1.3.

5 Stop of the level decks
=========================

Each level of the dc and ramp benches stops 2 ns after its last read, at
(k + 0.9) tclk for its last clock k, in place of 0.4 tclk after that clock's
edge; reset, en and every clock edge stay where they were, so no sample
moves against en. The transient's largest step is the 1 ns print step in
both decks (ngspice takes the smaller of the print step and a fiftieth of
the run), so the time points up to the last read are the same.

A single dc level (+250 mV, 2 measured clocks, 6.3 clocks simulated) was run
with the deck before and after the change at tt, ss_cold and ff_hot, each as
``python3 -m islark.levels level`` under ``signoff sim`` on 2026-12-24, on
an earlier state of the sign-off cost sources, not kept in history, whose
circuit is that of ac932cd. Both
clocks gave the same code in both decks at every corner (74, 74 at tt; 56,
54 at ss_cold; 85, 85 at ff_hot), with the same input to six digits. The
cut saves 0.4 clock less 2 ns of each job, about 1 % of a 40-clock level.
The lead before the first measured clock is not shortened, since a shorter
lead moves the first sample against en and so changes which ring phases
the function rows see.

The ramp of the sign-off now runs in four parts of 16 measured clocks in
place of two of 32, each with the same reset, en and four-clock lead as
before and the same 8.3 mV a clock, so that no job passes 25 CPU minutes
(443 to 530 CPU seconds a part in a run of the ramp bench at tt under
``signoff sim`` on the same day and tree; a part of 32 clocks simulates 36
clocks, one of 16 simulates 20). Each part starts its rings from
reset, so the ramp's clocks see other ring phases than before, and its
figure is a new draw: 2.09 codes at tt in that run, against 1.76 with two
parts, under the limit of 3.

6 Tolerance of the supply bench
===============================

The supply bench runs each level at reltol 1e-4, since the default pulls
two nearly equal rings onto one frequency in the solver at zero input. Its
full-scale levels (2, 3, 5 and 7) were run once more at reltol 1e-3 with
trtol 2, on both fixed-seed samples at every corner, to see whether they
could take the looser setting: ``python3 -m islark.supply --levels 2,3,5,7``
with and without ``--loose 2,3,5,7``, under ``signoff sim --samples 2`` on
2026-12-24, on the same earlier state of the sources. The looser setting
was to be taken only where every code stayed within 0.05 codes.

================  =====  ============  ============  ==========
Corner, sample    Level  reltol 1e-4   reltol 1e-3   Difference
================  =====  ============  ============  ==========
tt, 1             2      71.6105       71.7141       +0.1036
tt, 1             3      -75.4903      -75.5561      -0.0658
tt, 1             5      64.3213       64.5952       +0.2739
tt, 1             7      75.6557       75.6347       -0.0210
tt, 2             2      74.1765       74.2658       +0.0893
tt, 2             3      -73.1263      -73.2382      -0.1119
tt, 2             5      65.9819       66.2969       +0.3150
tt, 2             7      79.3209       79.3427       +0.0218
ss_cold, 1        2      53.2912       53.5387       +0.2475
ss_cold, 1        3      -56.0217      -56.1031      -0.0814
ss_cold, 1        7      67.2752       67.3572       +0.0820
ss_cold, 2        2      54.1117       54.5043       +0.3926
ss_cold, 2        3      -54.7794      -54.9820      -0.2026
ss_cold, 2        7      70.3823       70.5110       +0.1287
ff_hot, 1         2      82.0572       81.9855       -0.0717
ff_hot, 1         3      -86.2211      -86.2056      +0.0155
ff_hot, 1         5      73.7151       73.8245       +0.1094
ff_hot, 2         2      86.2372       86.2883       +0.0511
ff_hot, 2         3      -82.3465      -82.2281      +0.1184
ff_hot, 2         5      75.8253       75.8528       +0.0275
================  =====  ============  ============  ==========

At ss_cold the corner's own supply is the lower end and level 2 serves for
level 5; at ff_hot it is the upper end and level 2 serves for level 7.
Sixteen of the twenty codes moved by more than 0.05 codes,
by up to 0.39 codes (ss_cold, sample 2, +250 mV), so every level of the
supply bench stays at reltol 1e-4. The looser setting would have taken 57 %
of the CPU time of these levels (1340 against 2338 CPU seconds for the
twenty).
