..
   ----------------------------------------------------------------------------
   saff.rst -- StrongARM flip-flop datasheet
   ----------------------------------------------------------------------------

==================================
SAFF, StrongARM sense flip-flop
==================================

1 Design
========

The SAFF samples two neighbouring ring taps at the rising edge of the
2.56 MHz clock. Output q is 1 when inp is above inn at the edge, and the
SR latch holds q and qb through the low half of the clock, while the
comparator is reset. Fourteen SAFFs sample the two rings of the converter.
The cell contains 24 transistors from the kit and no other device.

The comparator is a StrongARM latch with a PMOS input pair. The taps cross
near the switching point of an inverter, between 0.6 V and 1.1 V. A sweep
of a kit inverter, run once outside the repository, kept its switching point
at least 0.69 V below the supply over the tt, ss, ff, sf and fs models,
0 to 70 °C and 1.62 to 1.98 V. The
low-threshold PMOS (pfet_01v8_lvt) therefore keeps more gate drive at the
worst end of the range than an NMOS pair, and it carries several times the
current of the low-threshold NMOS at equal gate drive at ss_cold.

The sources of the input pair are tied to vdda, and two clocked PMOS
switches connect the drains to the regenerative latch. The channel under
each tap is therefore never built up or removed by the clock, and the
charge kicked back into a tap stays below 0.4 % of its swing on a 40 fF
node. A tail switch in the same position gave over 2 % at ff_hot.
The cross-coupled pairs are low-threshold devices, so regeneration starts
from a lower output level, and every device is of minimum width.

During the low clock phase both latch outputs are discharged to vssa, and
two inverters turn them into the active-low set and reset inputs of a NAND
latch. The set and reset inputs drive the bottom transistor of each NAND
stack, because a state-dependent load on the inverters fed back into the
comparator and reversed 1 mV decisions at ff_hot.

2 Ports
=======

The ports are listed in the order of the subcircuit.

==========  =========  ==========================================================
Port        Direction  Function
==========  =========  ==========================================================
vdda        supply     analog supply, 1.62 V to 1.98 V
vssa        supply     analog ground, also the body of every NMOS
clk         input      sample clock from a sky130_fd_sc_hd clock buffer, rising edge samples
inp, inn    input      ring taps k and k+1 (mod 7)
q, qb       output     decision and its complement, held through the low clock phase
==========  =========  ==========================================================

3 Characteristics
=================

The figures below were measured with the testbench saff, run as
``make saff CORNER=tt`` and likewise at each corner of the converter (tt at 1.8 V and 27 °C, ss_cold at 1.62 V and 0 °C, ff_hot at
1.98 V and 70 °C). The clock reaches the SAFF through a clkbuf_4 loaded as
for fourteen SAFFs, with edges of 0.11 ns to 0.16 ns at tt. Each output
drives the D pin of a dfxtp_1.

==============================  =======  =======  =======  =======
Figure                          tt       ss_cold  ff_hot   Target
==============================  =======  =======  =======  =======
clk-to-q, large input (ns)      0.394    0.656    0.273    < 2
clk-to-q, 1 mV input (ns)       1.056    2.583    0.518    < 5
q held through precharge        yes      yes      yes      yes
Supply current (uA)             0.064    0.053    0.159    < 0.4
Kickback (% of swing)           0.24     0.18     0.31     < 2
==============================  =======  =======  =======  =======

The large-input figure is the later of q rising and q falling, with the
taps at the rails and driven through 5 kOhm onto 40 fF with 4 ns ramps at
the ring's centre frequency. The 1 mV figure is the latest of q rising and
falling with inp and inn 1 mV apart, at a common mode of 0.6 V and at the
lower of 1.1 V and vdd - 0.68 V. Because the 1 mV split is smaller than the
default tolerance on a 1.8 V node, the testbench sets reltol to 1e-5.

The supply current is that of one SAFF whose decision changes at every
clock, which is the largest switching activity. The charge drawn by the
clk pin is supplied by the clock buffer and is not included. Kickback is
the largest excursion of the charge into an input pin during a decision,
taken as a share of 40 fF times vdd.

4 Use in the logic flow
=======================

The SAFF bits are registered by the datapath on the falling clk edge, half a
period after sampling. The input delay of the datapath ports qa and qb after
the rising clk edge is 2.583 ns at most (testbench saff, ss_cold, 1 mV
input) and 0.273 ns at least (testbench saff, ff_hot, large input). A tap
crossing closer to the sampling instant than 1 mV resolves later than the
maximum figure, and the half period before the falling edge leaves about
190 ns for it to settle.
