SNDR curvature at ff_hot
========================

First attempt
-------------

The first model runs, each from a characterisation of the extracted core at
its corner, gave the SNDR below for the coherent tone of 976.5625 Hz at
-3 dBFS over 2^16 codes (noise seed 1). The model's noise floor lies near
-70 dB, so HD3 sets the figure.

===========  =========  =========  ===========================
Corner       SNDR (dB)  HD3 (dBc)  Centre count (transitions)
===========  =========  =========  ===========================
tt           57.7       -58.1      214.4
ss_cold      61.6       -62.2      107.3
ff_hot       53.6       -53.9      307.4
===========  =========  =========  ===========================

The row asks for at least 56 dB at every corner, so ff_hot missed it by
2.4 dB.

The first reading of the cause was wrong. It took the transconductors to be
linear to well under this level and put the third-order term on the rings'
frequency against their starving current, and its candidate fix was a
larger centre leg. The next section shows that the bend was in the
transconductor itself.

Second attempt: the input device's drain
----------------------------------------

A DC sweep of one transconductor with its mirrors, on the schematic at each
corner (a scratch deck outside the repository: the bias cell, the gm cell
and one starving pair with its drains held at half the supply, whose two
currents are taken in series as 1/(1/Ip + 1/In)), split the curvature
between the transconductor and the ring. Per side, with the
input in volts from the common mode, the ratio of the cubic to the linear
term of a fourth-order fit was:

===========  ==================  =========================  ===================
Corner       M1 current (1/V2)   starving current (1/V2)    ring count (1/V2)
===========  ==================  =========================  ===================
tt           -0.51               -0.56                      -0.64
ss_cold      -0.18               -0.34                      -0.40
ff_hot       -1.24               -1.25                      -1.04
===========  ==================  =========================  ===================

The ring counts are from the characterisation of the first attempt. So the
bend is already in M1's own current, not in the ring. At ff_hot M1 (10/4,
lvt) had 0.43 V across it at the low end of the input against a saturation
voltage of 0.48 V: its drain, the NMOS diode at 0.72 V, sat too high for
an input near 0.16 V and a threshold of 0.28 V. With M1 at 5/4 and R_deg
at 52 um, its drain held by a source gave -0.07 per V2 at 0.2 V and -0.38
at 0.65 V at ff_hot: the drain's height sets the bend.

The fix lowers the diode's voltage and raises M1's overdrive above its
saturation voltage: M1 goes to 5/4, the NMOS mirror degeneration to half
(Rs0 5 um, Rs1a and Rs1b 5 um each, the ring's Rsn 5.25 um), and R_deg to
52 um, which keeps the slow ring's current at ss_cold within 7 % of the
first attempt. Characterised on the extracted core, the model gave
(2^16 codes, seed 1; `signoff sim signoff/islark.toml model --corner C` on
the uncommitted working tree of that step):

===========  =========  =========
Corner       SNDR (dB)  HD3 (dBc)
===========  =========  =========
tt           61.2       -62.3
ss_cold      61.4       -62.1
ff_hot       57.1       -57.7
===========  =========  =========

The row is met at every corner, by 1.1 dB at ff_hot. The startup bench at
ss_cold gave 82.4 ns on the extracted core (first attempt 70.8 ns), since
the slow ring's current at +250 mV is lower.

A third step took the degeneration of the NMOS mirrors to 3 um (Rsn
3.15 um) and R_deg to 46 um. In the same DC sweep at ff_hot the starving
current's ratio fell from -0.65 to -0.57 per V2, the noise deck on the
schematic gave 15.9, 15.5 and 17.4 uVrms at tt, ss_cold and ff_hot, and
the startup deck on the schematic at ss_cold gave 73.6 ns (72.3 ns for the
second attempt). Characterised on the extracted core, the model gave (the
same command, on the working tree of the commit that brings this note):

===========  =========  =========
Corner       SNDR (dB)  HD3 (dBc)
===========  =========  =========
tt           61.4       -62.9
ss_cold      61.9       -62.8
ff_hot       58.1       -59.1
===========  =========  =========

This design, drawn and extracted, is the one the sign-off runs, with 2.1 dB
to spare at ff_hot.

The whole sign-off run of commit c86bd3e on a clean clone ended SIGNOFF
PASS with this design: SNDR 61.4, 61.9 and 58.1 dB at tt, ss_cold and
ff_hot. The change has costs, all within their rows in that run:

- the span rose from 120.7, 103.4 and 123.8 codes to 148.2, 110.2 and
  169.4 codes, so the ring at ff_hot reaches 368 transitions per clock;
- the estimated ring phase-noise coefficient at tt doubled (1.8e-10 to
  3.7e-10), and the error budget's ring share rose from 52.5 to
  60.2 uVrms there; the shorter degeneration of the rings' starving NMOS,
  which lets more of their flicker noise through, is the likely cause, not
  separated by a run;
- start-up at ss_cold rose from 70.8 to 84.3 ns against 100 ns;
- the gain now follows the supply more: from 1.62 to 1.98 V the span
  changed by +17.7, +27.6 and +11.4 % at tt, ss_cold and ff_hot (``make
  gain`` on commit c86bd3e), against +6.3, +10.9 and +1.4 % before,
  because M1's 1/gm (18.9 kOhm at tt) is now close to R_deg (22.2 kOhm);
  the zero-input shift, the row of the specification, stays within 1.2 %
  of span;
- the function figure at ss_cold rose from 2.05 to 2.93 codes against 3,
  with one clock in each 20-clock job at +-250 mV a code further from the
  mean than the rest; its cause has not been traced.

The figures of that run are in the datasheet.
