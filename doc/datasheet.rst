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
34e7661 on a clean clone (``.ci/run``, 81.6 minutes on 8 cores), unless a row names another run.
Transistor figures are on the extracted core with the other blocks from
their schematics, marked "extracted"; model figures come from the model,
characterised at the same corner from the extracted core, marked "model".
tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot 1.98 V and 70 °C.

The rows of the specification and the project's own rows are given in the
next table, with their limits.

=====================================  ==============  =========  =========  =========  =========
Row                                    Limit           tt         ss_cold    ff_hot     Source
=====================================  ==============  =========  =========  =========  =========
gm noise, each side, 0.5 Hz-10 kHz     <= 30 uVrms     17.27      17.34      19.00      extracted
Code span, +250 mV less -250 mV        >= 80 codes     120.70     103.43     123.75     extracted
Function, five DC levels               <= 3 codes      2.43       2.05       1.65       extracted
Function, full-scale ramp              <= 3 codes      1.98                             extracted
Supply shift, sample 1                 <= 3 % of span  0.24       0.68       0.24       extracted
Supply shift, sample 2                 <= 3 % of span  0.80       0.60       0.90       extracted
Start-up after en                      <= 100 ns       31.9       70.8       21.3       extracted
Supply current at 1.8 V, 27 °C         <= 150 uA       83.97                            extracted
SNDR, 10 kHz band, -3 dBFS tone        >= 56 dB        57.7       61.6       53.6       model
Model against transistors              <= 1 % of span  0.04       0.46       0.06       model
SNDR, mismatch pair (stretch)          >= 62 dB        57.8                             model
HD2, mismatch pair (stretch)           <= -70 dBc      -75.7                            model
Datapath words unlike the reference    0               0                                RTL
Datapath words compared                >= 4096         10908                            RTL
Unknown outputs after reset            0               0                                RTL
Setup slack, slow and fast             >= 0 ns         2.96       6.82                  routed
Hold slack, slow and fast              >= 0 ns         0.68       0.21                  routed
Route and antenna violations           0               0                                routed
Ring lock, 1 mV from equal frequency   >= 90 %         99.60      96.69      97.02      extracted
Tap coupling, ring A to ring B         <= 0.002 fF     0                                extracted
=====================================  ==============  =========  =========  =========  =========

The stretch rows were run on two fixed-seed mismatch samples at tt, and the
table gives the worse sample (SNDR 57.83 and 57.79 dB, HD2 -84.0 and
-75.7 dBc). The supply shift was run on the same two samples at each
corner. The setup and hold slacks are those of the routed datapath at the
slow (ss, 100 °C, 1.60 V) and the fast (ff, -40 °C, 1.95 V) Liberty corner
with a 5 % derate, printed under the slow and the fast column. The ring-lock
and tap-coupling rows come from the drawn core's own configuration
(signoff/vco_core.toml), which ended SIGNOFF PASS in the same run.

SNDR misses its limit at ff_hot by 2.4 dB. The model's noise floor lies
near -70 dB, and HD3 from the curvature of the ring frequency against the
starving current sets the figure (-58.1 dBc at tt, -62.2 dBc at ss_cold,
-53.9 dBc at ff_hot). The SNDR curvature failure note records this first
attempt and the candidate fixes, and the row stands in signoff/pending.

The mean codes of the five DC levels, from the transistors and from the
model characterised at the same corner, are given in the next table.

=========  ===========  =================  =================  =================
Corner     Source       -250 mV            0 mV               +250 mV
=========  ===========  =================  =================  =================
tt         transistors  -60.350            -0.025             60.350
tt         model        -60.325            -0.025             60.300
ss_cold    transistors  -51.725            -0.050             51.700
ss_cold    model        -51.250            -0.025             51.225
ff_hot     transistors  -61.875            0.000              61.875
ff_hot     model        -61.850            -0.025             61.800
=========  ===========  =================  =================  =================

6 Offset and gain against supply
================================

Offset is reported before any trim and gates nothing. The supply bench's
zero-input level alone (``make offset``, recorded run on commit 34e7661,
extracted core, reltol 1e-4) gave the zero-input code below on 20
fixed-seed mismatch samples at tt. A code is 4.16 mV at the input, from the
span of 120.2 codes that the supply bench measured on the samples at tt.

===============================  ===========  ===========
Figure                           codes        mV
===============================  ===========  ===========
Mean over 20 samples             -1.43        -5.95
Standard deviation               2.49         10.3
Smallest and largest sample      -6.70, 2.12  -27.9, 8.8
===============================  ===========  ===========

The span at 1.62 V and at 1.98 V at each corner's process and temperature
(``make gain``, recorded run on commit 34e7661, extracted core) is given in
the next table. The gain rises with the supply because V_R, the drop across
R_deg, does not change with it while the ring current does.

=========  ======================  ======================  =============
Corner     Span at 1.62 V (codes)  Span at 1.98 V (codes)  Change (%)
=========  ======================  ======================  =============
tt         115.04                  122.26                  +6.27
ss_cold    102.89                  114.08                  +10.87
ff_hot     122.00                  123.71                  +1.40
=========  ======================  ======================  =============

7 Noise
=======

The input-referred noise of each transconductor with its mirror, from
.noise on the extracted core, is given in section 5. The characterisation
fits each side's density as white plus flicker over 0.5 Hz to 10 kHz, with
the figures below (extracted core, dc bench of the run named in section 5).

=========  =====================  =================  =================
Corner     White (nV/sqrt(Hz))    Flicker corner     Fit within
=========  =====================  =================  =================
tt         105.9                  1.6 kHz            1.5 dB
ss_cold    115.1                  1.3 kHz            0.6 dB
ff_hot     104.6                  2.1 kHz            2.2 dB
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
tt         39.20         1.80e-10    -38.6 dBc/Hz      -68.6 dBc/Hz
ss_cold    19.62         2.47e-10    -43.2 dBc/Hz      -73.2 dBc/Hz
ff_hot     56.20         1.60e-10    -36.0 dBc/Hz      -66.0 dBc/Hz
=========  ============  ==========  ================  =================

8 Supply current
================

The analog supply current at 1.8 V and 27 °C, converting, is 83.97 uA
(idd bench, extracted core, tt). With pd high it falls to 925 nA. The bias
settles 1020.7, 1096.9 and 1024.2 ns after the supply ramp starts and
310.1, 311.9 and 282.5 ns after pd falls, at tt, ss_cold and ff_hot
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
tt         167.9                 57.45 dB                57.68 dB
ss_cold    108.5                 61.24 dB                61.56 dB
ff_hot     266.7                 53.43 dB                53.59 dB
=========  ====================  ======================  ==================

At tt the shares are 2.1 uVrms of quantization, 24.1 of transconductor
noise, 52.5 of ring phase noise (estimate), 0.04 of clock jitter, 0.19 of
delay-cell mismatch and 157.6 of Kvco curvature, against 98 uVrms in all
in the first allocation. Curvature is the share that the characterisation
moved most.

10 Datapath timing
==================

The datapath (``rtl/islark_dp.sv`` with ``rtl/islark_sinc3.sv``) was taken
through the kit's stock OpenROAD flow on sky130_fd_sc_hd by ``flow/run.py``.
clk is timed at 2.56 MHz and the ring clocks clk_a and clk_b at 115.2 MHz,
1.25 times 1.6 times the ff_hot centre count of the first circuit; the
characterisation of this run measured at most 339 transitions per clock
(62.0 MHz) at ff_hot and 275 mV. The SAFF inputs carry input delays from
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

The items below stand open after the run named in section 5.

- SNDR at ff_hot, 53.6 dB against 56 dB (first attempt, SNDR curvature
  failure note).
- The model fault, a mistyped degeneration interleave, pulls the model's
  SNDR to 41.6, 46.6 and 37.4 dB at tt, ss_cold and ff_hot, but signoff
  credits no catch while the row already misses at ff_hot.
- The sndr_stretch row (62 dB) is missed on both samples, at 57.8 dB.
