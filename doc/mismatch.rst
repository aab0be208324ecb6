..
   ----------------------------------------------------------------------------
   mismatch.rst -- converter figures on fixed-seed mismatch samples
   ----------------------------------------------------------------------------

============================
Mismatch between the sides
============================

1 Design
========

The code is the difference of the transitions counted on two rings, so
whatever the two sides share cancels. This holds for the common move of
both ring frequencies with supply and temperature, and for the even-order
curvature of the transconductors. Mismatch between the sides does not
cancel. Each side's ring frequency follows its transconductor current,
(vdda - vin - Vsg)/R_deg, through the NMOS and PMOS mirrors and the starving
pairs of its seven stages. At tt the frequency difference moves by 30 % of
the centre frequency over the 500 mV span, so a difference of 0.1 % between
the two ring frequencies reads as about 0.8 mV at the input. The
degeneration resistor, the input device, the mirror ratios and the starving
pairs all enter this way.

Matching matters for three figures, listed in the next table with the run
that shows each.

======================  =================================================  ================================
Figure                  Effect of mismatch                                 Run
======================  =================================================  ================================
Zero-input code         a frequency difference at equal inputs             supply bench, dc bench
Supply shift            unequal rise of the two rings with the supply      supply bench (row supply_shift)
Span and function       unequal gains and unequal stage delays             ``make mismatch``
======================  =================================================  ================================

2 Runs
======

Each table names the commit of its run. Given ``--samples 2``, signoff
switches the kit's mismatch models on (MC_MM_SWITCH=1) and draws samples 1 and 2 with the
fixed seeds 1 and 2. For the dc bench, which is a command, it ran the
nominal circuit first and then the two samples, each with its own header
and SIGNOFF_SEED.

The supply bench runs at the corner's process and temperature and moves
the supply itself, on its two fixed-seed samples at every corner of the
sign-off run. Its offset is the zero-input code at the corner's own supply
divided by the gain of its span (span_codes per 500 mV). The dc bench ran as ``signoff sim
signoff/islark.toml dc --corner tt --samples 2 -j 1``, the command of ``make
mismatch``. Its offset is the mean of the two level means divided by the
same gain.

3 Offset and supply shift
=========================

The supply bench of the CI run of commit b7a90c8, on the extracted core,
gave the figures below. The supply_shift limit of the specification is 3 %
of span.

========  ======  ==========  ===========  ==============  ===========
Corner    Sample  Span        Shift        Shift           Offset
                  (codes)     (codes)      (% of span)     (mV)
========  ======  ==========  ===========  ==============  ===========
tt        1       120.124     -0.325       0.270           -8.331
tt        2       120.318     0.805        0.669           0.523
ss_cold   1       102.432     -0.650       0.634           -7.122
ss_cold   2       102.308     0.679        0.663           -2.354
ff_hot    1       123.362     -0.300       0.243           -8.738
ff_hot    2       123.534     1.226        0.992           3.910
========  ======  ==========  ===========  ==============  ===========

The largest shift is 0.99 % of span (ff_hot, sample 2), within the limit.
The CI run of commit c86bd3e, after the transconductor change of the SNDR
curvature failure note, gave shifts of 0.24 and 1.19 % of span at tt, 0.66
and 1.04 % at ss_cold and 0.12 and 1.02 % at ff_hot (samples 1 and 2); its
spans and offsets were not copied here, and the datasheet gives the offset
over 20 samples of that commit.
The nominal offset is 0 mV at every corner (dc bench), so the offset is set
by mismatch alone. It is reported before any trim and gates nothing.

On the schematics of commit c20d7ee the same bench gave shifts of 0.11 to
1.02 % of span and offsets of -3.6 to 4.7 mV. The extracted core splits
every wide device into fingers with their own draws, so its samples are
not the same draws as the schematic's.

4 Span and function
===================

``make mismatch`` ran the dc bench at tt, nominal and on the two fixed-seed
samples, at commit f0f9f99: the revised core drawn and extracted, five
levels from -250 mV to +250 mV over 40 clocks each as two jobs of 20, and
KLU on the levels. A sample must hold its span within 2 % of the nominal
span and its largest departure of one clock's code from its level's mean at
or under 2.5 codes; the bound was set when the bench held only the two
full-scale levels. The run took 79.5 minutes of wall time and 358.5 CPU
minutes beside the recorded crossings, gain and offset runs, every ngspice
job through the one gate.

==========  ==========  ==============  ==================  ===========  ======
Run         Span        Span against    Largest departure   Offset       Met
            (codes)     nominal (%)     (codes)             (mV)
==========  ==========  ==============  ==================  ===========  ======
nominal     110.25                      1.60                0.000
sample 1    110.775     +0.48           1.475               20.37        yes
sample 2    111.95      +1.54           1.50                2.46         yes
==========  ==========  ==============  ==================  ===========  ======

Both samples meet both bounds. The model, characterised on each sample,
agreed with its transistor means within 0.09 % of span (sample 1) and
0.11 % (sample 2), against 0.05 % nominal. The nominal figures repeat those
of the sign-off run of commit 36f08f2, the same circuit, exactly. The
revised core bounds one clock's departure at 2.44 codes at tt (phase-step
bound, datasheet section 5), under the 2.5 of the sample bound.

The same command at commit c86bd3e, on the released core before the
revision, gave the figures below.

==========  ==========  ==============  ==================  ===========  ======
Run         Span        Span against    Largest departure   Offset       Met
            (codes)     nominal (%)     (codes)             (mV)
==========  ==========  ==============  ==================  ===========  ======
nominal     148.15                      2.075               0.000
sample 1    147.40      -0.51           2.35                -6.61        yes
sample 2    147.575     -0.39           2.30                1.74         yes
==========  ==========  ==============  ==================  ===========  ======

Both samples meet both bounds. The model, characterised on each sample,
agreed with its transistor means within 0.17 % of span (sample 1) and
0.15 % (sample 2), against 0.10 % nominal. The nominal figures repeat those
of the sign-off run of the same commit exactly. The largest departure is
the figure with least room: the uneven spacing of the SAFF events lets one
clock's code depart by up to 3.14 codes at tt (uneven event spacing failure
note), so the bound of 2.5 codes is not assured on other samples.

The same command at commit 7635fdf, on the first drawn core (R_deg 88 um),
with +250 mV and -250 mV only, gave the figures below.

==========  ==========  ==============  ==================  ===========  ======
Run         Span        Span against    Largest departure   Offset       Met
            (codes)     nominal (%)     (codes)             (mV)
==========  ==========  ==============  ==================  ===========  ======
nominal     120.75                      0.625               0.000
sample 1    120.35      -0.33           1.20                -8.205       yes
sample 2    120.45      -0.25           1.775               0.000        yes
==========  ==========  ==============  ==================  ===========  ======

In that run sample 1 read -8.2 mV, against about 1 mV for the schematic
samples below, and the supply bench on the extracted core at tt gave
-8.33 mV and 0.52 mV for the same two seeds. The extracted core splits every
wide device into fingers, each with its own mismatch draw, so a sample of
the extracted core is not the same draw as the sample of the same seed on
the schematic.

An earlier run of the same command on the schematics of commit c20d7ee,
with R_deg at 102 um and the default solver, gave the figures below.

==========  ==========  ==============  ==================  ===========  ======
Run         Span        Span against    Largest departure   Offset       Met
            (codes)     nominal (%)     (codes)             (mV)
==========  ==========  ==============  ==================  ===========  ======
nominal     128.925                     1.55                0.048
sample 1    128.625     -0.23           2.05                1.020        yes
sample 2    128.900     -0.02           1.60                0.194        yes
==========  ==========  ==============  ==================  ===========  ======

The first ``make mismatch`` ran a separate nominal dc bench before the
samples and stopped there, because ``signoff sim`` exits non-zero while the
dc bench prints no agree_error_pct, which is pending. The target now
ignores that exit status and instead requires the figures of all three runs.
