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
is that command at commit c86bd3e, with the drawn core extracted after the
transconductor change of the SNDR curvature failure note (M1 5/4, R_deg
46 um, mirror degeneration 3 um), the startup bench that starts from a
supply ramp, the gm_noise bench with weights from the ring replica, and KLU
on the dc level. The recorded gain run loaded the machine during its first
seven minutes. The run was cut off by a restart of the machine before the
dc level at ff_passives_high ended; that level alone was rerun on the same
commit with ``signoff sim runs/crossings.toml dc --corner ff_passives_high``
while a mismatch run and scratch runs loaded the machine. The dc level took
8.5, 15.6 and 17.6 CPU minutes at ss_passives_low, ff_low_supply and
ss_high_supply, and 27.5 at ff_passives_high under that heavier load.

3 Results
=========

Every figure of the run is given in the next table. The limits of
startup, gm_noise and dc are the specification's (rows startup,
gm_noise_plus and gm_noise_minus, function_corners). The SAFF limits are
the targets of the SAFF datasheet, section 3. A mean code has no limit of
its own, and is 74.075 codes at tt (dc bench, in the sign-off run of the
same commit).

==========  ==================  ===========================  ========  =========  ====
Bench       Crossing            Figure                       Value     Limit      Met
==========  ==================  ===========================  ========  =========  ====
startup     ss_high_supply      t_osc (ns)                   34.1      100        yes
startup     ss_high_supply      bias settling, ramp (ns)     1011.1
startup     ss_high_supply      bias settling, pd (ns)       314.4
startup     ff_low_supply       t_osc (ns)                   33.2      100        yes
startup     ff_low_supply       bias settling, ramp (ns)     1036.4
startup     ff_low_supply       bias settling, pd (ns)       309.0
startup     ss_passives_low     t_osc (ns)                   77.2      100        yes
startup     ss_passives_low     bias settling, ramp (ns)     1096.7
startup     ss_passives_low     bias settling, pd (ns)       315.1
startup     ff_passives_high    t_osc (ns)                   23.8      100        yes
startup     ff_passives_high    bias settling, ramp (ns)     1024.8
startup     ff_passives_high    bias settling, pd (ns)       282.4
gm_noise    ss_high_supply      each side (uVrms)            17.75     30         yes
gm_noise    ff_low_supply       each side (uVrms)            17.25     30         yes
gm_noise    ss_passives_low     each side (uVrms)            15.59     30         yes
gm_noise    ff_passives_high    each side (uVrms)            19.82     30         yes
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
dc          ss_high_supply      mean code at +250 mV         69.98
dc          ss_high_supply      largest departure (codes)    1.98      3          yes
dc          ff_low_supply       mean code at +250 mV         75.95
dc          ff_low_supply       largest departure (codes)    2.05      3          yes
dc          ss_passives_low     mean code at +250 mV         63.40
dc          ss_passives_low     largest departure (codes)    1.60      3          yes
dc          ff_passives_high    mean code at +250 mV         71.53
dc          ff_passives_high    largest departure (codes)    1.53      3          yes
==========  ==================  ===========================  ========  =========  ====

Every block works and meets its limits at every crossing, so no case is
listed as a failure. The ring weights of the gm_noise bench were 0.72 to
0.76 for the NMOS starving current and 0.11 to 0.18 for the PMOS one. The
SAFF has no resistor or capacitor of the kit, so ss_passives_low repeats its
ss_cold figures exactly, and the SAFF figures repeat those of the earlier
run below, since the SAFF did not change.

4 Remarks
=========

The slowest start-up is at ss_passives_low (77.2 ns against the 100 ns
limit), faster than at ss_cold (84.3 ns in the sign-off run of the same
commit). The dc level holds its codes within 2.05 codes of their mean
at every crossing. That is no bound: the uneven spacing of the SAFF events
(uneven event spacing failure note) allows departures above 3 codes at tt
and ss_cold where the rings' advances line up. A mean code is half a span only where the two levels are
symmetric, and the -250 mV level was not run here, so these runs give no
span.

The same command at commit 7635fdf, on the first drawn core (M1 10/4,
R_deg 88 um, mirror degeneration 10 um), also met every limit: t_osc at
most 62.6 ns (ss_passives_low), noise at most 21.12 uVrms
(ff_passives_high) and largest departure at most 2.10 codes
(ss_passives_low). An earlier run on the schematics of commit c20d7ee,
with R_deg at 102 um and the startup bench that started from the
operating point, also met every limit (t_osc at most 54.8 ns, noise at
most 19.41 uVrms, largest departure at most 2.08 codes).
