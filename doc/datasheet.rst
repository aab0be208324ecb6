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

en must rise no earlier than 1.5 us after pd falls and no earlier than
2.5 us after the start of a 1 us supply ramp, the sequence of the startup
bench (start-up and ring-lock note, section 3). With it both rings start
within 60.2 ns of en at the three corners (section 5) and within 52.4 ns at
the four crossings of the supply, temperature and process ranges (``make
crossings`` at commit f0f9f99, note on the crossings of the process
corners, section 3). vbp and vbpc settle sooner (section 8), but the
transconductors' mirrors, whose outputs set the rings' control voltages,
settle after them: with en raised as soon as vbp and vbpc have settled, the
rings can take longer than 100 ns to start.

rst_n must be released while en is low: the datapath flags no code until
it has seen en low after reset, because the two tap-0 counters of a ring
only share an origin when the ring starts from rest.

5 Performance
=============

The figures in this section come from the whole sign-off run of commit
cb8ef34 on a clean clone (``.ci/run``, 74.6 minutes on 8 cores), which
ended SIGNOFF PASS on both configurations and repeated every figure of the
first run of the same circuit (commit 36f08f2, 84.1 minutes), unless a row
names another run.
The core is the revised core, drawn and extracted; the released core that
it replaced, and its figures, are compared in the README, section 2.
Transistor figures are on the extracted core with the other blocks from
their schematics, marked "extracted"; model figures come from the model,
characterised at the same corner from the extracted core, marked "model".
tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot 1.98 V and 70 °C.

The rows of the specification and the project's own rows are given in the
next table, with their limits.

=====================================  ==============  =========  =========  =========  =========
Row                                    Limit           tt         ss_cold    ff_hot     Source
=====================================  ==============  =========  =========  =========  =========
gm noise, each side, 0.5 Hz-10 kHz     <= 30 uVrms     21.94      21.43      23.07      extracted
Code span, +250 mV less -250 mV        >= 80 codes     110.25     102.75     112.50     extracted
Function, five DC levels               <= 3 codes      1.60       1.68       1.75       extracted
Function, full-scale ramp              <= 3 codes      1.24                             extracted
Supply shift, sample 1                 <= 3 % of span  1.53       1.90       1.44       extracted
Supply shift, sample 2                 <= 3 % of span  0.16       0.43       0.04       extracted
Start-up after en                      <= 100 ns       33.0       60.2       25.5       extracted
Supply current at 1.8 V, 27 °C         <= 150 uA       82.40                            extracted
SNDR, 10 kHz band, -3 dBFS tone        >= 56 dB        68.2       67.6       66.0       model
Model against transistors              <= 1 % of span  0.05       0.29       0.09       model
SNDR, mismatch pair (stretch)          >= 62 dB        67.1                             model
HD2, mismatch pair (stretch)           <= -70 dBc      -73.2                            model
Datapath words unlike the reference    0               0                                RTL
Datapath words compared                >= 4096         10908                            RTL
Unknown outputs after reset            0               0                                RTL
Setup slack, slow and fast             >= 0 ns         2.96       6.82                  routed
Hold slack, slow and fast              >= 0 ns         0.68       0.21                  routed
Route and antenna violations           0               0                                routed
Ring lock, 1 mV from equal frequency   >= 90 %         98.71      100.10     101.19     extracted
Tap coupling, ring A to ring B         <= 0.002 fF     0                                extracted
Phase-step bound (project row)         <= 3 codes      2.44       2.40       2.48       extracted
=====================================  ==============  =========  =========  =========  =========

The stretch rows were run on two fixed-seed mismatch samples at tt, and the
table gives the worse sample (SNDR 67.14 and 68.19 dB, HD2 -73.2 and
-94.7 dBc). The supply shift was run on the same two samples at each
corner. The setup and hold slacks are those of the routed datapath at the
slow (ss, 100 °C, 1.60 V) and the fast (ff, -40 °C, 1.95 V) Liberty corner
with a 5 % derate, printed under the slow and the fast column. The ring-lock
and tap-coupling rows come from the drawn core's own configuration
(signoff/vco_core.toml), which ended SIGNOFF PASS in the same run.

SNDR meets its limit at every corner, with 10.0 dB to spare at its worst
corner. HD3 is -71.8, -70.3 and -69.1 dBc at tt, ss_cold and ff_hot, and
the noise ceiling, the SNDR that the tone would have with the
characterised noise alone, is 68.8, 70.1 and 67.9 dB. The phase-step
bound, the largest departure of one clock's code that the spacing of both
rings' SAFF events allows at any input, is 2.44, 2.40 and 2.48 codes, with
a reach of 1.11, 1.87 and 1.69 codes over every start phase at the measured
ring advances. The taps' rise over fall time (20 to 80 %, least and
greatest over both rings and both full-scale levels) is 1.17 to 1.36, 0.91 to 1.16 and 1.21 to 1.35.
In the first drawn design M1 came within its saturation voltage at ff_hot
and the SNDR there was 53.6 dB; the SNDR curvature failure note records
that and the two steps that fixed it. The released core before the
revision bounded the phase steps at 3.32 codes at ss_cold (uneven event
spacing failure note, core revision failure note).

``make mismatch`` on the revised core (commit f0f9f99, dc bench at tt, two
fixed-seed samples of the extracted core) gave spans of 110.775 and 111.95
codes against 110.25 nominal (+0.48 and +1.54 %), largest departures of
1.475 and 1.50 codes, and model agreement within 0.11 % of span (mismatch
note, section 4).

The mean codes of the five DC levels, from the transistors and from the
model characterised at the same corner, are given in the next table.

=========  ===========  =================  =================  =================
Corner     Source       -250 mV            0 mV               +250 mV
=========  ===========  =================  =================  =================
tt         transistors  -55.125            0.000              55.125
tt         model        -55.075            0.000              55.075
ss_cold    transistors  -51.425            0.000              51.325
ss_cold    model        -51.125            -0.025             51.125
ff_hot     transistors  -56.250            -0.025             56.250
ff_hot     model        -56.350            -0.025             56.300
=========  ===========  =================  =================  =================

6 Offset and gain against supply
================================

Offset is reported before any trim and gates nothing. On the revised core
the supply bench's zero-input level alone (``make offset``, recorded run on
commit f0f9f99, extracted core, reltol 1e-4) gave the zero-input code below
on 20 fixed-seed mismatch samples at tt. A code is 4.535 mV at the input
(500 mV over the nominal span of 110.25 codes).

===============================  ============  ============
Figure                           codes         mV
===============================  ============  ============
Mean over 20 samples             0.34          1.54
Standard deviation               2.45          11.1
Smallest and largest sample      -5.21, 6.69   -23.6, 30.3
===============================  ============  ============

The run took 8.0 minutes of wall time and 39.1 CPU minutes alone on the
machine, about 2 CPU minutes a sample. Its first attempt, started beside
the recorded mismatch run, failed: 7 of the 20 samples waited at the gate
behind the mismatch run's level jobs past the bench's 30 minutes, and the
13 that ended gave the same codes as the repeat. On the released core
(commit c86bd3e) the same run gave a mean of -1.96 codes (-6.65 mV), a
standard deviation of 2.94 codes (10.0 mV) and samples from -25.5 to
7.78 mV, at 3.40 mV a code.

On the revised core the gain_supply stretch row, the change of the code at
+250 mV less the code at zero input from 1.62 V to 1.98 V at each corner's
process and temperature, on the supply bench's two fixed-seed samples, is
given in the next table. The released core changed by +11.3 to +27.8 %
there, because M1's 1/gm was close to R_deg (``make gain`` on commit
c86bd3e gave +17.74, +27.56 and +11.43 % on the span).

=========  ====================  ====================
Corner     Sample 1 (%)          Sample 2 (%)
=========  ====================  ====================
tt         -4.27                 -3.99
ss_cold    -2.58                 -2.26
ff_hot     -6.76                 -6.52
=========  ====================  ====================

``make gain`` on the revised core (commit f0f9f99, nominal, the span at
1.62 V and at 1.98 V at each corner's process and temperature) gave
-4.05, -2.99 and -6.26 % at tt, ss_cold and ff_hot, with spans of 111.23
and 106.73, 102.49 and 99.42, and 119.94 and 112.42 codes. It took 28.6
minutes of wall time and 30.2 CPU minutes beside the other recorded runs.

7 Noise
=======

The input-referred noise of each transconductor with its mirror, from
.noise on the extracted core, is given in section 5. The characterisation
fits each side's density as white plus flicker over 0.5 Hz to 10 kHz, with
the figures below (extracted core, model bench of the run named in
section 5).

=========  =====================  =================  =================
Corner     White (nV/sqrt(Hz))    Flicker corner     Fit within
=========  =====================  =================  =================
tt         137.2                  1.5 kHz            1.14 dB
ss_cold    145.1                  1.2 kHz            0.28 dB
ff_hot     129.4                  2.1 kHz            1.83 dB
=========  =====================  =================  =================

Ring phase noise is an estimate from .noise. Each starving pair's own
current noise is taken at its DC operating point and weighted by the
measured change of ring frequency with that current, over the seven pairs
of a ring. Over 0.5 Hz to 10 kHz the relative frequency noise is fitted as
S_y = K/f. The estimate below gives K and the single-sideband phase noise
L = f0^2 S_y / (2 f^2) of tap 0.

=========  ============  ==========  ================  =================
Corner     f0 (MHz)      K           L at 1 kHz        L at 10 kHz
=========  ============  ==========  ================  =================
tt         36.98         6.78e-11    -43.3 dBc/Hz      -73.3 dBc/Hz
ss_cold    22.37         8.59e-11    -46.7 dBc/Hz      -76.7 dBc/Hz
ff_hot     45.96         6.07e-11    -41.9 dBc/Hz      -71.9 dBc/Hz
=========  ============  ==========  ================  =================

8 Supply current
================

The analog supply current at 1.8 V and 27 °C, converting, is 82.40 uA
(idd bench, extracted core, tt). With pd high it falls to 1666 nA. vbp and
vbpc settle 1187.1, 1157.8 and 999.2 ns after the supply ramp starts and
495.5, 547.4 and 557.9 ns after pd falls, at tt, ss_cold and ff_hot
(startup bench); section 4 gives the earliest en.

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
tt         54.8                  67.18 dB                68.23 dB
ss_cold    56.7                  66.88 dB                67.59 dB
ff_hot     68.6                  65.22 dB                65.95 dB
=========  ====================  ======================  ==================

At tt the shares are 2.32 uVrms of quantization, 30.85 uVrms of
transconductor noise, 33.57 uVrms of ring phase noise (estimate), 0.04 uVrms
of clock jitter, 0.21 uVrms of delay-cell mismatch and 30.24 uVrms of Kvco
curvature.

10 Datapath timing
==================

The datapath (``rtl/islark_dp.sv`` with ``rtl/islark_sinc3.sv``) was taken
through the kit's stock OpenROAD flow on sky130_fd_sc_hd by ``flow/run.py``.
clk is timed at 2.56 MHz and the ring clocks clk_a and clk_b at 115.2 MHz,
1.25 times 1.6 times the ff_hot centre count of the first circuit; the
characterisation of this run measured at most 282.2 transitions per clock
(51.6 MHz) at ff_hot and 275 mV. The SAFF inputs carry input delays
of 2.583 ns and 0.273 ns, the SAFF's clk-to-q at its test points, which a
small input at the upper crossing of two taps can exceed, within the half
period before the falling edge that registers it (SAFF datasheet,
section 4). The slacks are in section 5.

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

No row of the sign-off stands open after the run named in section 5. The
items below are printed or worth watching.

- The bias cell takes only 0.40 uA of the host's 1 uA reference at
  ss_cold, because its reference switch leaves the host's sink no
  compliance there (reference switch failure note). Every row is met with
  the starved bias, and the case is listed in signoff/pending.
- ``make crossings`` on the revised core gave 60.16 uVrms of transconductor
  noise at fast devices, 1.98 V, 70 °C and high resistors, against the
  specification's 30. The mirror's NMOS diode falls into triode there
  (mirror triode failure note). The case is listed in signoff/pending and
  not yet mended; every other crossing met every limit.
- Two goals of the core revision are missed: the noise ceiling at ff_hot,
  67.94 dB against 68, and the taps' largest rise over fall, 1.36 at tt
  against 1.25. The phase-step bound that the edges serve is at most 2.48
  codes.
- The model fault, a mistyped degeneration interleave, pulls the model's
  SNDR to 44.6, 47.6 and 40.2 dB at tt, ss_cold and ff_hot and is caught
  at every corner.
