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
2.56 MHz clock. Output q is 1 when inp is above inn at the edge, except
that at fast devices and the high supply, inputs held near mid-supply a
few tens of millivolts apart are decided the wrong way; the converter's
taps never present such inputs. The SR latch holds q and qb through the
low half of the clock, while the comparator is reset. Fourteen SAFFs
sample the two rings of the converter. The cell contains 24 transistors from the kit and no other device.

The comparator is a StrongARM latch with a PMOS input pair. SAFF k
compares tap k with tap k+1, and its inputs meet only where those two taps
cross, near a quarter and near two thirds of vdda; elsewhere they lie far
apart. The low-threshold PMOS (pfet_01v8_lvt) has its most gate drive at
the lower crossing and its least at the upper one (section 4), and it
carries several times the current of the low-threshold NMOS at equal gate
drive at ss_cold.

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

==============================  ==========  ==========  ==========  =======
Figure                          tt          ss_cold     ff_hot      Target
==============================  ==========  ==========  ==========  =======
1 mV common modes (V)           0.6, 1.1    0.6, 0.94   0.6, 1.1
clk-to-q, taps at rails (ns)    0.394       0.656       0.273       < 2
clk-to-q, 1 mV input (ns)       1.056       2.583       0.518       < 5
q held through precharge        yes         yes         yes         yes
Supply current (uA)             0.064       0.053       0.159       < 0.4
Kickback (% of swing)           0.24        0.18        0.31        < 2
==============================  ==========  ==========  ==========  =======

The figure with the taps at the rails is the later of q rising and q
falling, with the taps driven between the rails through 5 kOhm onto 40 fF
with 4 ns ramps at the ring's centre frequency; at each edge one input is
at vdda and the other at vssa, a common mode of half the supply. The 1 mV
figure is the latest of q rising and falling with inp and inn 1 mV apart,
at a common mode of 0.6 V and at the lower of 1.1 V and vdd - 0.68 V, the
two common modes of the table. They were placed either side of a kit
inverter's switching point, which a sweep run once outside the repository kept at least 0.69 V
below the supply over the tt, ss, ff, sf and fs models, 0 to 70 °C and
1.62 to 1.98 V. They are not where the converter's SAFF inputs meet
(section 1), so the 1 mV figures and their target hold at these test
points only. The testbench runs no 1 mV input at the upper crossing of two
taps, where a decision resolves later and may exceed the 5 ns target
(section 4). Because the 1 mV split is smaller than the default tolerance
on a 1.8 V node, the testbench sets reltol to 1e-5.

The supply current is that of one SAFF whose decision changes at every
clock, which is the largest switching activity. The charge drawn by the
clk pin is supplied by the clock buffer and is not included. Kickback is
the largest excursion of the charge into an input pin during a decision,
taken as a share of 40 fF times vdd.

4 Use in the logic flow
=======================

The SAFF bits are registered by the datapath on the falling clk edge, half a
period after sampling. The datapath constraints give the ports qa and qb an
input delay after the rising clk edge of 2.583 ns for the latest arrival
and 0.273 ns for the earliest. These are figures of section 3 at their
test points: 1 mV at ss_cold, the later of its two common modes of 0.6 V
and 0.94 V, and the taps at the rails at ff_hot. They are not bounds. A
small input where two taps cross near two thirds of vdda, where the PMOS
pair has the least gate drive, resolves later than 2.583 ns, and so does
any input under 1 mV at the edge; the half period before the falling edge
leaves about 190 ns for such a decision to settle, which covers it.
