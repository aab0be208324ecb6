..
   ----------------------------------------------------------------------------
   solver.rst -- linear solver of the whole-circuit transients
   ----------------------------------------------------------------------------

=========================================
Linear solver of the whole-circuit levels
=========================================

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
