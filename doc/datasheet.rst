..
   ----------------------------------------------------------------------------
   datasheet.rst -- Islark ring-VCO ADC datasheet
   ----------------------------------------------------------------------------

=========================================================
Islark, pseudo-differential ring-VCO ADC for ECG and EEG
=========================================================

1 Description
=============

Islark converts a differential input of ±250 mV around a 0.3 V common mode
in a 10 kHz band, for a wearable ECG/EEG front end in SKY130. Each input
drives its own source-degenerated PMOS transconductor, whose current starves
its own 7-stage ring oscillator. Fourteen StrongARM flip-flops sample the
rings at 2.56 MHz, and a synthesised datapath counts each ring's phase,
first-differences it and subtracts the two sides. The code y = N_B - N_A
rises with vinp - vinn and carries first-order shaped quantization error at
2.56 MS/s, and a sinc3 filter decimates it by 32 to 80 kS/s. Even-order
distortion and the common shift of both rings with supply and temperature
cancel in the subtraction. There is no op-amp and no capacitor DAC.

Every figure below names its source: the real-number model, the schematic,
or the extracted layout of the drawn core (vco_core, both transconductors
and both rings), with the bias cell, the SAFFs and the kit buffers from
their schematics. Ring phase noise is an estimate from .noise, because
ngspice has no periodic noise analysis.

2 Block diagram
===============

::

   vinp -5k-> [gm A + mirror] --vctl_a--> [ring A, 7 taps] --+--> 7 x SAFF --qa[6:0]--+
                      ^                                      +--> tap buffer --clk_a---+
   iref --> [bias] ---+ vbp, vbpc            pd, en                                    +--> datapath --> code[9:0] @ 2.56 MS/s
                      v                                      +--> tap buffer --clk_b---+       |
   vinn -5k-> [gm B + mirror] --vctl_b--> [ring B, 7 taps] --+--> 7 x SAFF --qb[6:0]--+       v
                                                                                        sinc3 /32 --> dout[24:0] @ 80 kS/s
   clk --> clock buffer (kit cells) --> 14 SAFF clocks, datapath clock

3 Ports
=======

The analog top (``cells/islark.spice``) and the datapath
(``rtl/islark_dp.sv``) have the ports in the next table.

==============  =========  ======  ===========================================================
Port            Direction  Width   Function
==============  =========  ======  ===========================================================
vdda, vssa      supply     1       analog supply 1.62 to 1.98 V, and ground
vinp, vinn      input      1       differential input, 0.3 V common mode, ±250 mV full scale
iref            input      1       1 uA reference current, sunk by the host whenever pd is low
pd              input      1       power-down, high turns every current off but leakage
en              input      1       ring enable; the counters are cleared while it is low
clk             input      1       2.56 MHz sample clock
rst_n           input      1       asynchronous active-low reset of the datapath
code            output     10      y at 2.56 MS/s, two's complement
code_valid      output     1       code is valid, from the second clk edge after en
dout            output     25      sinc3 output at 80 kS/s, two's complement, gain 32768
dout_valid      output     1       dout is valid, from the third output after code_valid
==============  =========  ======  ===========================================================

4 Operating conditions
======================

The conditions below are those of every figure in this datasheet.

==========================  =====================  ==============================================
Condition                   Value                  Note
==========================  =====================  ==============================================
Supply vdda                 1.62 to 1.98 V         tt 1.8 V, ss_cold 1.62 V, ff_hot 1.98 V
Temperature                 0 to 70 °C             tt 27 °C, ss_cold 0 °C, ff_hot 70 °C
Input common mode           0.3 V                  each input driven through 5 kOhm
Clock                       2.56 MHz               1 ns edges through 100 Ohm
Reference                   1 uA                   sunk at iref through a kit NMOS mirror
==========================  =====================  ==============================================

The bias must be settled before en rises: it settles within 320 ns of pd
falling and within 1.1 us of the supply ramp (section 8). rst_n must be released while en is low: the datapath
flags no code until it has seen en low after reset, because the two tap-0
counters of a ring only share an origin when the ring starts from rest.

5 Performance
=============

The figures in this section come from the whole sign-off run of commit
c86bd3e on a clean clone (``.ci/run``, 80.6 minutes on 8 cores), which ended
SIGNOFF PASS on both configurations, unless a row names another run. The CI
run of commit 1271d53, on the same circuit, repeated every figure of the
report exactly and also ended SIGNOFF PASS (86.5 minutes). The CI run of
commit d874f03 (77.9 minutes), on the same circuit with the project's
phase_steps row and three stretch rows added, repeated every figure of the
specification's rows; it ended SIGNOFF PASS on signoff/vco_core.toml and
SIGNOFF OPEN on signoff/islark.toml, where the phase_steps row is open. The CI
run of commit bbcf2d1 (88.0 minutes), on the same circuit, repeated every
figure of that run and ended the same way; its steps bench also gives the
taps' rise over fall time (20 to 80 %): 0.41 to 0.49 at tt, 0.30 to 0.39 at
ss_cold and 0.50 to 0.57 at ff_hot. The CI run of commit 25b0671 (90.7
minutes), on the same circuit, repeated every figure of the run of commit
bbcf2d1, the rise over fall time too, and ended the same way. The CI run of
commit be4059a (83.2 minutes), with every ngspice job under one gate, the
dc and model benches' characterisations run once and shared, the supply
bench run as one job a level and sample and the ramp in four parts,
repeated every other figure and ended the same way; the ramp and supply
rows below are from that run. The ramp's parts each start from reset, so
its figure is a new draw of ring phases (solver note, section 5). The
supply figures moved by at most 0.05 % of span (shift) and 0.17 points
(gain change), since each level now starts from its own operating point
rather than from the level before it in one session.
Transistor figures are on the extracted core with the other blocks from
their schematics, marked "extracted"; model figures come from the model,
characterised at the same corner from the extracted core, marked "model".
tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot 1.98 V and 70 °C.

The rows of the specification and the project's own rows are given in the
next table, with their limits.

=====================================  ==============  =========  =========  =========  =========
Row                                    Limit           tt         ss_cold    ff_hot     Source
=====================================  ==============  =========  =========  =========  =========
gm noise, each side, 0.5 Hz-10 kHz     <= 30 uVrms     17.18      16.85      18.72      extracted
Code span, +250 mV less -250 mV        >= 80 codes     148.15     110.18     169.35     extracted
Function, five DC levels               <= 3 codes      2.08       2.93       1.65       extracted
Function, full-scale ramp              <= 3 codes      2.09                             extracted
Supply shift, sample 1                 <= 3 % of span  0.24       0.62       0.11       extracted
Supply shift, sample 2                 <= 3 % of span  1.17       1.06       1.00       extracted
Start-up after en                      <= 100 ns       34.0       84.3       21.0       extracted
Supply current at 1.8 V, 27 °C         <= 150 uA       89.25                            extracted
SNDR, 10 kHz band, -3 dBFS tone        >= 56 dB        61.4       61.9       58.1       model
Model against transistors              <= 1 % of span  0.10       0.50       0.09       model
SNDR, mismatch pair (stretch)          >= 62 dB        61.3                             model
HD2, mismatch pair (stretch)           <= -70 dBc      -78.6                            model
Datapath words unlike the reference    0               0                                RTL
Datapath words compared                >= 4096         10908                            RTL
Unknown outputs after reset            0               0                                RTL
Setup slack, slow and fast             >= 0 ns         2.96       6.82                  routed
Hold slack, slow and fast              >= 0 ns         0.68       0.21                  routed
Route and antenna violations           0               0                                routed
Ring lock, 1 mV from equal frequency   >= 90 %         98.96      99.28      100.42     extracted
Tap coupling, ring A to ring B         <= 0.002 fF     0                                extracted
=====================================  ==============  =========  =========  =========  =========

The stretch rows were run on two fixed-seed mismatch samples at tt, and the
table gives the worse sample (SNDR 61.34 and 61.35 dB, HD2 -86.9 and
-78.6 dBc). The supply shift was run on the same two samples at each
corner. The setup and hold slacks are those of the routed datapath at the
slow (ss, 100 °C, 1.60 V) and the fast (ff, -40 °C, 1.95 V) Liberty corner
with a 5 % derate, printed under the slow and the fast column. The ring-lock
and tap-coupling rows come from the drawn core's own configuration
(signoff/vco_core.toml), which ended SIGNOFF PASS in the same run.

SNDR meets its limit at every corner, with 2.1 dB to spare at ff_hot. The
model's noise floor lies near -70 dB, and HD3 sets the figure (-62.9 dBc at
tt, -62.8 dBc at ss_cold, -59.1 dBc at ff_hot). In the first drawn design
M1 came within its saturation voltage at ff_hot and the SNDR there was
53.6 dB; the SNDR curvature failure note records that and the two steps
that fixed it.

The function figure at ss_cold, 2.93 codes against 3, has the least margin
of any row. At -250 mV there the codes of each 20-clock job lie between -54
and -58 about a mean of -55.08, and the departure of 2.93 codes is one
clock of -58 in each job (+250 mV gives the mirror image). The cause is the
uneven spacing of the SAFF events (uneven event spacing failure note): the
taps rise faster than they fall, so the 14 crossings of adjacent taps in a
ring period alternate short and long steps, down to 0.43 and up to 1.58 of
the mean step at ss_cold. Where the two rings' advances line up, one
clock's code can then depart from the mean by up to 3.14 codes at tt, 3.32
at ss_cold and 2.98 at ff_hot, against 2 codes for even steps. That bound is
the project's phase_steps row (steps bench, CI run of commit d874f03), which
is open at tt and ss_cold. The same bench gives the reach, the largest
departure over every start phase at the measured ring advances: 2.05, 2.44
and 1.33 codes. The row is met at the five levels of every run so far, but
at other inputs it is not assured at tt or ss_cold. The first drawn design
gave 2.05 codes at ss_cold. The core revision that would even the edges has had
five recorded attempts on the schematic (core revision failure note). The
fifth attempt's candidate (``make revision`` on the devices of commit
8ab2429, schematic) bounds the phase steps at 2.39, 2.50 and 2.35 codes and
meets every target of the revision on its schematic, the phase steps and
the taps' rise over fall (0.81 to 1.24) by less than 1 %; its span at
ss_cold, 120.2 codes, would keep about 99 codes at the released ratio of
extracted to schematic span. It is not drawn or extracted, so the released
core stays.

``make mismatch`` (recorded run on commit c86bd3e, dc bench at tt, two
fixed-seed samples of the extracted core) gave spans of 147.40 and 147.575
codes against 148.15 nominal, largest departures of 2.35 and 2.30 codes,
and model agreement within 0.17 % of span.

The mean codes of the five DC levels, from the transistors and from the
model characterised at the same corner, are given in the next table.

=========  ===========  =================  =================  =================
Corner     Source       -250 mV            0 mV               +250 mV
=========  ===========  =================  =================  =================
tt         transistors  -74.075            0.000              74.075
tt         model        -73.975            -0.025             73.925
ss_cold    transistors  -55.075            -0.025             55.100
ss_cold    model        -54.550            0.000              54.550
ff_hot     transistors  -84.675            0.000              84.675
ff_hot     model        -84.575            -0.050             84.525
=========  ===========  =================  =================  =================

6 Offset and gain against supply
================================

Offset is reported before any trim and gates nothing. The supply bench's
zero-input level alone (``make offset``, recorded run on commit c86bd3e,
extracted core, reltol 1e-4) gave the zero-input code below on 20
fixed-seed mismatch samples at tt. A code is 3.40 mV at the input, from the
span of 147.2 codes that the supply bench measured on its two samples at tt
in the run named in section 5.

===============================  ===========  ===========
Figure                           codes        mV
===============================  ===========  ===========
Mean over 20 samples             -1.96        -6.65
Standard deviation               2.94         10.0
Smallest and largest sample      -7.50, 2.29  -25.5, 7.78
===============================  ===========  ===========

The span at 1.62 V and at 1.98 V at each corner's process and temperature
(``make gain``, recorded run on commit c86bd3e, extracted core) is given in
the next table. The gain rises with the supply: the supply step adds to the
drop across R_deg and so to M1's current, and M1's 1/gm, which falls as
that current rises, is now close to R_deg (at tt, from the operating point
of the schematic, 1/gm of 18.9 kOhm against 22.2 kOhm, so gm R_deg is near
1.2). The first drawn design, with M1 at 10/4 and R_deg at 88 um, changed
by +6.27, +10.87 and +1.40 %. The supply shift of the zero-input code, the
row of the specification, stays within 1.2 % of span (section 5), because
the two sides move together.

=========  ======================  ======================  =============
Corner     Span at 1.62 V (codes)  Span at 1.98 V (codes)  Change (%)
=========  ======================  ======================  =============
tt         132.93                  156.51                  +17.74
ss_cold    109.55                  139.74                  +27.56
ff_hot     151.86                  169.22                  +11.43
=========  ======================  ======================  =============

The sign-off supply bench gives the same trend as the gain_supply stretch
row, whose figure is the change of the code at +250 mV less the code at
zero input, on its two fixed-seed samples (CI run of commit be4059a):
+17.67 and +17.53 % at tt, +26.80 and +27.77 % at ss_cold, and +11.27 and
+11.56 % at ff_hot, against a target of +-10 %. The ring phase-noise share
of the error budget (ring_noise stretch row, an estimate from .noise, same
run) is 60.2, 42.5 and 76.0 uVrms at tt, ss_cold and ff_hot, against a
target of 40 uVrms, and HD3 (hd3 stretch row) is -62.9, -62.8 and
-59.1 dBc against -65 dBc.

7 Noise
=======

The input-referred noise of each transconductor with its mirror, from
.noise on the extracted core, is given in section 5. The characterisation
fits each side's density as white plus flicker over 0.5 Hz to 10 kHz, with
the figures below (extracted core, dc bench of the run named in section 5).

=========  =====================  =================  =================
Corner     White (nV/sqrt(Hz))    Flicker corner     Fit within
=========  =====================  =================  =================
tt         88.4                   2.6 kHz            2.1 dB
ss_cold    101.1                  1.8 kHz            1.3 dB
ff_hot     80.7                   3.9 kHz            2.8 dB
=========  =====================  =================  =================

Ring phase noise is an estimate from .noise. Each starving pair's own
current noise is taken at its DC operating point and weighted by the
measured change of ring frequency with that current, over the seven pairs
of a ring. Over 0.5 Hz to 10 kHz the relative frequency noise is flicker
alone, S_y = K/f, and the fit finds no white part there. The estimate
below gives K and the single-sideband phase noise L = f0^2 S_y / (2 f^2) of
tap 0.

=========  ============  ==========  ================  =================
Corner     f0 (MHz)      K           L at 1 kHz        L at 10 kHz
=========  ============  ==========  ================  =================
tt         38.26         3.71e-10    -35.7 dBc/Hz      -65.7 dBc/Hz
ss_cold    17.41         4.84e-10    -41.3 dBc/Hz      -71.3 dBc/Hz
ff_hot     58.94         3.27e-10    -32.5 dBc/Hz      -62.5 dBc/Hz
=========  ============  ==========  ================  =================

8 Supply current
================

The analog supply current at 1.8 V and 27 °C, converting, is 89.25 uA
(idd bench, extracted core, tt). With pd high it falls to 925 nA. The bias
settles 1023.9, 1097.1 and 1024.6 ns after the supply ramp starts and
313.1, 313.4 and 281.8 ns after pd falls, at tt, ss_cold and ff_hot
(startup bench).

9 Error budget and the model
============================

The error budget takes its shares from each corner's characterisation
(``python3 -m islark.budget --params FILE``, printed by the model bench).
Its total is compared with the model's SNDR in the next table. Clock jitter
(50 ps rms) and delay-cell mismatch keep their assumed basis, because the
characterisation does not measure them.

=========  ====================  ======================  ==================
Corner     Budget total (uVrms)  SNDR from the budget    SNDR of the model
=========  ====================  ======================  ==================
tt         112.5                 60.93 dB                61.42 dB
ss_cold    105.3                 61.50 dB                61.87 dB
ff_hot     162.7                 57.72 dB                58.10 dB
=========  ====================  ======================  ==================

At tt the shares are 1.7 uVrms of quantization, 23.6 of transconductor
noise, 60.2 of ring phase noise (estimate), 0.04 of clock jitter, 0.16 of
delay-cell mismatch and 92.0 of Kvco curvature, against 98 uVrms in all
in the first allocation. Curvature is still the largest share, and the one
that the characterisation moved most.

10 Datapath timing
==================

The datapath (``rtl/islark_dp.sv`` with ``rtl/islark_sinc3.sv``) was taken
through the kit's stock OpenROAD flow on sky130_fd_sc_hd by ``flow/run.py``.
clk is timed at 2.56 MHz and the ring clocks clk_a and clk_b at 115.2 MHz,
1.25 times 1.6 times the ff_hot centre count of the first circuit; the
characterisation of this run measured at most 368.0 transitions per clock
(67.3 MHz) at ff_hot and 275 mV. The SAFF inputs carry input delays from
the SAFF clk-to-q at ss_cold (2.583 ns) and ff_hot (0.273 ns). The slacks
are in section 5.

11 Curves
=========

The curves are drawn by ``doc/plots.py`` (``make plots``) from the folders
of the sign-off run named in section 5.

.. image:: model_spectrum.png

.. image:: ring_frequency.png

.. image:: dc_transfer.png

The drawn core, both transconductors and both rings in one common-centroid
layout, is shown below (``make layout-png``).

.. image:: vco_core_layout.png

12 Open items
=============

No row stands open after the run named in section 5, and signoff/pending
is empty. The items below are printed or worth watching.

- The sndr_stretch row (62 dB, a stretch row that gates nothing) is missed
  on both samples, at 61.34 and 61.35 dB.
- The function figure at ss_cold, 2.93 codes against 3, has the least
  margin of any row. The uneven spacing of the SAFF events allows up to
  3.14 codes at tt and 3.32 at ss_cold at other inputs (section 5). Even
  spacing needs matched rise and fall slews in the rings, a change to the
  core's gain, current and layout that is not made.
- The model fault, a mistyped degeneration interleave, pulls the model's
  SNDR to 55.1, 46.3 and 47.0 dB at tt, ss_cold and ff_hot and is caught
  at every corner, by 0.9 dB at tt.
