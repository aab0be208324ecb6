..
   ----------------------------------------------------------------------------
   crossings.rst -- shortest benches at the crossings of the ranges
   ----------------------------------------------------------------------------

=====================================
Crossings of the process corners
=====================================

1 Design
========

The sign-off corners pair slow devices with the low supply and 0 °C, and
fast devices with the high supply and 70 °C, with resistors and capacitors
that follow the devices. The ranges of the specification also allow the
crossings below, at which each block's shortest bench is run once, outside
sign-off. The configuration runs/crossings.toml defines them and lists the
same cells with the same keys as the sign-off configuration, so the runs
take the drawn core as extracted.

==================  =======  ==========  ===========  ==================
Crossing            Devices  Supply (V)  Temperature  Resistors and
                                         (°C)         capacitors
==================  =======  ==========  ===========  ==================
ss_high_supply      ss       1.98        0            high
ff_low_supply       ff       1.62        70           low
ss_passives_low     ss       1.62        0            low
ff_passives_high    ff       1.98        70           high
==================  =======  ==========  ===========  ==================

The benches are listed in the next table.

==========  ===================  ====================================================
Bench       Block                Run
==========  ===================  ====================================================
startup     bias and rings       bias settling from a supply ramp and from pd, and
                                 t_osc at zero input and at +250 mV, from en
gm_noise    transconductors      input-referred noise with the ring weights
saff        SAFF                 clk-to-q, hold, supply current and kickback
dc          whole circuit        the +250 mV level alone (ring A at its slowest),
                                 40 clocks, by ``python3 -m islark.levels level``
==========  ===================  ====================================================

2 Run
=====

``make crossings`` runs ``signoff sim runs/crossings.toml startup gm_noise
saff dc`` at the four crossings, three jobs at a time. The run recorded here
is that command at commit f0f9f99, on the revised core drawn and extracted.
It ran beside the recorded gain, offset and mismatch runs, every ngspice job
through the one gate, and took 53.9 minutes of wall time and 102 CPU
minutes. The dc level took 13.2, 20.8, 20.8 and 24.5 CPU minutes at
ss_passives_low, ff_low_supply, ss_high_supply and ff_passives_high.

3 Results
=========

Every figure of the run is given in the next table. The limits of
startup, gm_noise and dc are the specification's (rows startup,
gm_noise_plus and gm_noise_minus, function_corners). The SAFF limits are
the targets of the SAFF datasheet, section 3. A mean code has no limit of
its own, and is 55.125 codes at tt (dc bench, in the sign-off run of
commit 36f08f2, the same circuit).

==========  ==================  ===========================  ========  =========  ====
Bench       Crossing            Figure                       Value     Limit      Met
==========  ==================  ===========================  ========  =========  ====
startup     ss_high_supply      t_osc (ns)                   34.7      100        yes
startup     ss_high_supply      bias settling, ramp (ns)     1194.1
startup     ss_high_supply      bias settling, pd (ns)       392.5
startup     ff_low_supply       t_osc (ns)                   31.1      100        yes
startup     ff_low_supply       bias settling, ramp (ns)     1136.8
startup     ff_low_supply       bias settling, pd (ns)       607.0
startup     ss_passives_low     t_osc (ns)                   52.4      100        yes
startup     ss_passives_low     bias settling, ramp (ns)     1158.7
startup     ss_passives_low     bias settling, pd (ns)       554.3
startup     ff_passives_high    t_osc (ns)                   29.3      100        yes
startup     ff_passives_high    bias settling, ramp (ns)     999.0
startup     ff_passives_high    bias settling, pd (ns)       562.9
gm_noise    ss_high_supply      each side (uVrms)            22.21     30         yes
gm_noise    ff_low_supply       each side (uVrms)            22.52     30         yes
gm_noise    ss_passives_low     each side (uVrms)            16.64     30         yes
gm_noise    ff_passives_high    each side (uVrms)            60.16     30         no
saff        ss_high_supply      clk-to-q, large input (ns)   0.426     2          yes
saff        ss_high_supply      clk-to-q, 1 mV (ns)          1.082     5          yes
saff        ss_high_supply      q held through precharge     yes       yes        yes
saff        ss_high_supply      kickback (% of swing)        0.23      2          yes
saff        ff_low_supply       clk-to-q, large input (ns)   0.379     2          yes
saff        ff_low_supply       clk-to-q, 1 mV (ns)          0.784     5          yes
saff        ff_low_supply       q held through precharge     yes       yes        yes
saff        ff_low_supply       kickback (% of swing)        0.28      2          yes
saff        ss_passives_low     clk-to-q, large input (ns)   0.656     2          yes
saff        ss_passives_low     clk-to-q, 1 mV (ns)          2.583     5          yes
saff        ss_passives_low     q held through precharge     yes       yes        yes
saff        ss_passives_low     kickback (% of swing)        0.18      2          yes
saff        ff_passives_high    clk-to-q, large input (ns)   0.273     2          yes
saff        ff_passives_high    clk-to-q, 1 mV (ns)          0.518     5          yes
saff        ff_passives_high    q held through precharge     yes       yes        yes
saff        ff_passives_high    kickback (% of swing)        0.31      2          yes
dc          ss_high_supply      mean code at +250 mV         49.78
dc          ss_high_supply      largest departure (codes)    1.23      3          yes
dc          ff_low_supply       mean code at +250 mV         60.03
dc          ff_low_supply       largest departure (codes)    1.03      3          yes
dc          ss_passives_low     mean code at +250 mV         61.40
dc          ss_passives_low     largest departure (codes)    0.60      3          yes
dc          ff_passives_high    mean code at +250 mV         42.03
dc          ff_passives_high    largest departure (codes)    1.03      3          yes
==========  ==================  ===========================  ========  =========  ====

The transconductor noise at ff_passives_high misses the specification's
limit by a factor of two. The NMOS mirror diode falls into triode there,
because the level shift's drop grows with the resistors while the diode's
threshold falls with the devices (mirror triode failure note). The same
case gives the lowest mean code at +250 mV, 42.03 against 49.78 to 61.40
at the other crossings. The miss is listed in signoff/pending and is not
yet mended. The SAFF has no resistor or capacitor of the kit and did not
change, so its figures repeat those of the run on the released core.

4 Remarks
=========

The slowest start-up is at ss_passives_low (52.4 ns against the 100 ns
limit). The dc level holds its codes within 1.23 codes of their mean at
every crossing. A mean code is half a span only where the two levels are
symmetric, and the -250 mV level was not run here, so these runs give no
span.

On the released core, the same command at commit c86bd3e met every limit:
t_osc at most 77.2 ns (ss_passives_low), noise at most 19.82 uVrms
(ff_passives_high) and largest departure at most 2.05 codes
(ff_low_supply). At commit 7635fdf, on the first drawn core, it also met
every limit (t_osc at most 62.6 ns, noise at most 21.12 uVrms, largest
departure at most 2.10 codes), and so did an earlier run on the schematics
of commit c20d7ee (t_osc at most 54.8 ns, noise at most 19.41 uVrms,
largest departure at most 2.08 codes).
