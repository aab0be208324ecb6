..
   ----------------------------------------------------------------------------
   startup.rst -- bias and ring start-up, ring lock
   ----------------------------------------------------------------------------

==================================
Start-up and ring lock
==================================

1 Design
========

The bias cell is a low-threshold PMOS diode fed by the 1 uA reference,
which the host sinks at iref, with a cascode whose gate vbpc comes from a
quarter-width PMOS diode. The NMOS branch that pulls vbpc down is fed from
vbp alone, without a cascode, so with the reference present the only
stable state is the operating point. While pd is high, two clamps hold vbp
and vbpc at vdda and a third holds the NMOS branch at vssa, and the
reference switch is open. Releasing pd lets the reference sink pull vbp
down, the NMOS branch conducts and vbpc follows.

With pd low and en low the transconductors and mirrors stay biased and each
ring rests with tap 0 high. en drives the NAND stage of both rings, so both
start from the same edge.

2 Start-up definition
=====================

The start-up time t_osc runs from en crossing half of vdda until tap 0 of
each ring has completed a full period within 10 % of its settled period,
the later of the two rings. The settled period is the last full period of
the run. Only the first three periods after en are examined, and a ring
without such a period is given 1 s. The bias must also be settled, so
where vbp or vbpc is still outside its band after en, t_osc runs until
both are inside it. The printed figure is the worst over the cases of
section 3.

The bias settling time is the last instant at which vbp or vbpc lies more
than 1 % from its final value. The final value of each node is its mean
over the last clock period (390.625 ns) of the run, which ends 1 us after
en with both rings running and the sample clock toggling the SAFFs.
bias_settle_ns counts from the start of the supply ramp and
bias_settle_pd_ns from pd falling through half of vdda.

3 Power-up sequence
===================

The testbench startup loads the analog top as in every whole-circuit
testbench, with the inputs through 5 kOhm, the clock through 100 Ohm with
1 ns edges, and the reference as a kit current mirror sinking 1 uA from a
host supply of its own. Logic levels follow vdda. The three cases are
listed below.

==========  ==========  ==============================================================
Case        Input       Sequence
==========  ==========  ==============================================================
ramp        0 mV        vdda from 0 V to vdd in 1 us, every node discharged at the
                        start, pd low and iref present throughout, en at 2.5 us
ramp        +250 mV     as above
pd release  +250 mV     supply up, operating point with pd high, pd falls at 100 ns,
                        en at 1.6 us
==========  ==========  ==============================================================

Every case ends 1 us after en. In the ramp cases vdda becomes a
piecewise-linear source and the transient skips the operating point, so
no state is chosen by the solver. The pd case starts from the clamped
state, in which vbpc sits at vdda and both cascodes are off.

4 Results
=========

The figures below come from the startup bench of signoff/islark.toml
(``signoff sim signoff/islark.toml startup --corner CORNER``) in the
clean-clone CI run of commit cb8ef34, the run that the datasheet names in
its section 5. It simulates the extracted vco_core with the bias cell, the
SAFFs and the kit buffers from their schematics. The limit on t_osc is the
specification's 100 ns.

=======  ==============  =================  ==========
Corner   bias_settle_ns  bias_settle_pd_ns  t_osc_ns
=======  ==============  =================  ==========
tt       1187.1          495.5              33.0
ss_cold  1157.8          547.4              60.2
ff_hot   999.2           557.9              25.5
=======  ==============  =================  ==========

The bias follows the supply ramp and settles at most 187.1 ns after its
end (tt), 1.31 us before en. Released from pd, it settles at most 557.9 ns
after pd falls (ff_hot), 0.94 us before en. The slowest start is at
ss_cold. The testbench raises en at the earliest time that the
datasheet allows (datasheet, section 4), 1.5 us after pd falls and 2.5 us
after the ramp starts; the settling figures above are those of vbp and vbpc
alone, and do not set that time.

5 Planted fault
===============

The fault tests/faults/bias_cascode.patch feeds the NMOS bias branch
through a PMOS cascode whose gate is vbpc, as in the first bias cell. It
was applied to a copy of the repository, and ``signoff sim
signoff/islark.toml startup --corner CORNER`` was run there on the
extracted core. The startup row is missed at every corner, as listed below.

=======  ========  =================  ===========================  ==========
Corner   t_osc_ns  bias_settle_pd_ns  Rings running, pd case (ns)  vbpc (V)
=======  ========  =================  ===========================  ==========
tt       578.2     2078               39.7                         1.83
ss_cold  495.2     1995               84.0                         1.65
ff_hot   975.0     2475               24.6                         2.00
=======  ========  =================  ===========================  ==========

The supply ramp does not reach the faulty state. Every node starts
discharged, vbpc starts low with both cascodes on, and the bias settles
as in the correct cell. Released from pd, however, vbpc starts at vdda, the
cascoded NMOS branch stays off and nothing pulls vbpc down. vbpc rests
slightly above vdda (last column, final value). The cascoded reference
diode cannot conduct either, so the reference sink drags vbp down, and vbp
is still falling 1 us after en. The rings start within 100 ns even without
their centre legs, so the row is missed through its bias condition.

6 Ring lock
===========

Rings A and B near equal frequency can pull each other through
capacitance between their taps, which lowers the gain near zero input.
Both rings start from the same en edge, so their phase difference grows
from zero and the pulling seen over a window grows with the time since that
start.

6.1 Lock run
------------

The recorded lock run (``signoff sim runs/recorded.toml lock --corner tt``)
loads every tap of the schematic core with 10 fF, joins tap k of ring A to
tap k of ring B with 0.005 fF, the layout's limit, and times 100 periods
after 10 of settling at reltol 1e-5. Its frequency difference in
transitions per 2.56 MHz clock is given below.

=============  ======  ======  ======  ======  ======  ======
Input (mV)     0       1       2       4       6       8
=============  ======  ======  ======  ======  ======  ======
Codes          0       0.2348  0.4993  1.0164  1.5433  2.0616
=============  ======  ======  ======  ======  ======  ======

The 1 mV step is 91.1 % of the mean gain from 0 to 8 mV (0.2577 code per
mV), so the rings do not lock and the layout's limit holds at tt in this
run.

6.2 Ring-lock testbench
-----------------------

The testbench ring_lock judges the project's ring_lock row (at least
90 %) in signoff/vco_core.toml, on the extracted core. It first runs the
input at -8 mV and +8 mV, which give the gain and, by interpolation, the
input of equal frequency (v_equal_mv), then runs 1 mV either side of it.
gain_ratio_pct is the frequency difference of those two levels, divided by
2 mV, as a share of the gain. The two levels near equal frequency time 100
periods after 10 of settling, as the lock run does. The outer levels time 20
periods, because far from lock the window does not matter. A one-off run
of this deck at ff_hot and +8 mV, outside the repository and with R_deg
still at 102 um, gave the same difference within 0.01 % over 20 and 100
periods. Every level runs at reltol 1e-5 after a short pilot at the
default tolerance that sets the run length at each corner.

Each tap is loaded as in the analog top, with its kit buffer and the load
behind it, its 4 fF wire estimate, and the input side of the two SAFFs that
read it (input device, clock switch and discharge device). The sample clock
is held low. In that phase the SAFF switches are off and cut the latches
off from the input devices, and a running SAFF returns its input devices
to the same state once each decision has settled. The kickback of a
running clock reaches both rings alike and does not couple one to the
other. Whole SAFFs would cost over three times the CPU, as the failure note
on the ring-lock testbench's CPU budget records.

The figures below come from ``signoff sim signoff/vco_core.toml ring_lock
--corner CORNER --schematic`` and, for the extracted core at tt, from the
same command without ``--schematic``. CPU is the time of the whole run.

=======  ==========  ==========  ===============  ===============  ======
Corner   Core        v_equal_mv  gain_khz_per_mv  gain_ratio_pct   CPU s
=======  ==========  ==========  ===============  ===============  ======
tt       schematic   -0.001      53.05            99.45            686
ss_cold  schematic   0.002       45.13            97.77            712
ff_hot   schematic   0.000       55.00            98.63            614
tt       extracted   0.006       44.61            99.54            986
=======  ==========  ==========  ===============  ===============  ======

In the CI run of commit b7a90c8 (``signoff run signoff/vco_core.toml``,
extracted core, three corners side by side) the bench gave the figures
below. The same deck alone at tt took 666 s of CPU.

=======  ==========  ===============  ===============  ===========
Corner   v_equal_mv  gain_khz_per_mv  gain_ratio_pct   Wall s
=======  ==========  ===============  ===============  ===========
tt       0.004       44.61            99.60            805
ss_cold  0.044       37.76            96.69            862
ff_hot   -0.003      46.17            97.02            802
=======  ==========  ===============  ===============  ===========

Without capacitance between the rings' taps the ratio lies 0.5 to 2.2
points under 100 %. That shortfall was not traced further. The extracted
core has no capacitor between a tap of A and a tap of B, and its figure at
tt lies within 0.1 point of the schematic's.

6.3 Margin of the coupling limit
--------------------------------

The same testbench was run once more at each corner, outside the
repository, on the schematic deck of the runs above with 0.005 fF added
between tap k of ring A and tap k of ring B for every k. The results are
listed below.

=======  ===============  ======
Corner   gain_ratio_pct   CPU s
=======  ===============  ======
tt       90.75            707
ss_cold  94.30            672
ff_hot   84.31            659
=======  ===============  ======

A layout at the limit of 0.005 fF per pair would therefore miss the
ring_lock row at ff_hot and meet it at tt by less than one point. In the
lock run at tt the loss at 0.01 fF (18 points) was about twice that at
0.005 fF (8.9 points). If the loss grows in the same proportion at ff_hot,
the coupling must stay under about 0.003 fF per pair there.
