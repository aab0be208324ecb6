Core revision for margin
========================

What was seen
-------------

The taps of the released vco_core rise in 0.41 of their fall time in ring A
and 0.50 in ring B (tap 3, +250 mV, tt, schematic). The SAFF events are
therefore unevenly spaced, and one clock's code can depart from its mean by
up to 3.14 codes at tt and 3.32 at ss_cold, against the function limit of 3
codes (uneven SAFF event spacing failure note). The phase_steps row is open.

The release also misses the three targets of the revision in the next table
(Islark architecture, section 8.1, and Islark datasheet, sections 5 and 6).

===================================  ========  ==============  ==============  ==============
Figure                               Target    tt              ss_cold         ff_hot
===================================  ========  ==============  ==============  ==============
SNDR, raw, model, dB                 >= 62     61.4            61.9            58.1
HD3, model, dBc                      <= -65    -62.9           -62.8           -59.1
Gain against supply, two samples, %  +-10      +17.67, +17.53  +26.80, +27.77  +11.27, +11.56
===================================  ========  ==============  ==============  ==============

Cause
-----

To first order the rise over fall of a tap follows the ratio of the ring's
two starving currents. With the released PMOS starving device (3.4/0.8) the
rise is much the faster edge, and narrowing that device alone costs about a
fifth of the span. The same devices set the supply current and the ring's
flicker, and a larger R_deg linearises M1 but multiplies the noise currents
that enter vctl_n. The ratio spreads with the ring current over the range
and the corners, the phase steps are least near a ratio of 1.1 to 1.3, and
the window of 0.8 to 1.25 is only 1.56 times wide.

Fix
---

Variant S, the fifth attempt's candidate, changes the sizes below (W/L and
resistor lengths in um, with the released sizes in parentheses).

- Transconductor: M1 14/4 (5/4), R_deg 80 um (46 um), a new 430 um level
  shift from the NMOS diode's gate to M1's drain, centre-leg bias devices
  4/8 (2/4), NMOS diode degeneration 12 um (3 um), copy leg 20/16 on
  2 x 24 um (40/16 on 2 x 3 um) and PMOS diode 8/8 (16/8).
- Ring: PMOS starving device 1.9/1.2 (3.4/0.8), NMOS starving device
  4.5/1.3 (3.8/0.8) on 14.5 um of degeneration (3.15 um), PMOS switches at
  L = 0.15 (0.35) and NMOS switches at L = 0.6 (0.35).

``make revision`` on the devices of commit 8ab2429, run in a scratch
worktree before that commit, gave the figures below on the schematic.

=============================================  ==========  ======  =======  ======
Figure                                         Target      tt      ss_cold  ff_hot
=============================================  ==========  ======  =======  ======
Phase-step bound, codes                        <= 2.5      2.39    2.50     2.35
Rise over fall of the taps, least              >= 0.8      1.04    0.81     1.09
Rise over fall of the taps, greatest           <= 1.25     1.24    1.07     1.22
M1 Vsd - Vdsat at vin = 0.175 V, V             >= 0.1      0.333   0.307    0.140
gm R_deg at the common mode, least             >= 2        2.57    2.68     2.37
Span change from 1.62 V to 1.98 V, %           +-10        -5.3    -4.3     -7.8
HD3, model, dBc                                <= -65      -74.6   -68.1    -68.4
Ring phase-noise share, uVrms (estimate)       <= 40       33.0    24.4     38.1
SNDR, model, dB                                >= 62       68.9    66.5     65.8
SNDR, mismatch pair, least, dB                 >= 62       68.9    66.4     63.9
Span at ss_cold, codes                         >= 100              120.2
Supply current at 1.8 V, uA                    <= 90       85.3
gm noise of a side, uVrms                      <= 30       19.7    18.5     21.4
Start-up after en, ns                          <= 100      28.8    52.2     22.1
=============================================  ==========  ======  =======  ======

Every target is met on the schematic, but the phase-step bound at ss_cold
(2.4955 codes) and the greatest rise over fall (1.2365) have almost no
margin. At the released ratio of extracted to schematic span, the span at
ss_cold would keep about 99 codes against its floor of 100. The candidate is
drawn by layout/vco_core.py, extracted and released: in the clean-clone CI
run of commit 36f08f2 it ended SIGNOFF PASS on both configurations with a
phase-step bound of at most 2.48 codes, a worst-corner SNDR of 65.95 dB and
HD3 of -69.07 dBc, and a span of 102.75 codes at ss_cold. Its figures are
in the README, section 2.

Attempts
--------

The next table gives the five attempts, all on the schematic, with the
figure that decided each. The full variant tables of every attempt are kept
in the project's history (git) and are not repeated here.

=======  ====================================  ======================================  ============
Attempt  What changed                          Deciding figure                         Outcome
=======  ====================================  ======================================  ============
1        PMOS starving width swept, cost of    Even edges cost about a fifth of the    No revised
         a linear gm estimated                 span, a linear gm near 466 transitions  cell
                                               per clock at ff_hot against 322
2        lvt M1 10/4 or 20/4, R_deg near       Ring noise 55 to 66 uVrms at tt and     Four targets
         46 kOhm, level shift, wider NMOS      ff_hot, rise over fall up to 1.52       missed
3        Degenerated mirrors, centre leg       Start-up 409 ns at tt against 100 ns,   Five targets
         8/16, M1 14/4, R_deg 80 um            supply current 103.7 against 90 uA      missed
4        Centre leg 4/8, half copy current,    Rise over fall 1.34 against 1.25,       Two targets
         switch lengths, longer starving       ring noise 40.6 against 40 uVrms        missed
5        NMOS starving degeneration 14.5 um,   Phase-step bound 2.4955 against 2.5,    Every target
         PMOS starving device 1.9/1.2          rise over fall 1.2365 against 1.25      met
=======  ====================================  ======================================  ============
