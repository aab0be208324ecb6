Islark design review
====================

1 Plan review
-------------

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete failing cases through it, and each fix went into the
architecture before the circuits were drawn. The table below keeps each
finding with the bench, row, test or run that covers it now, or the later part
that will. Runs named here are ``signoff sim signoff/islark.toml BENCH
--corner CORNER`` or, for recorded runs outside sign-off, ``signoff sim
runs/recorded.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Centre count and gain per side cannot both give 80 codes at ss_cold
     - high
     - Centre count near 200 transitions per clock, centre leg near 10 % of the
       ring current
     - code_span at every corner (dc bench, extracted core); the span
       equation of the error budget against the dc bench at tt
       (``tests/test_span_budget.py``)
   * - 2
     - Falling-edge counter merged as if it counted at phase 0; counters
       related by reset release
     - high
     - k = R - [p >= p_rise] or F - [p >= p_fall], counters cleared while en
       is low
     - ``tests/test_datapath.py`` (every residue of the count modulo 14, counts
       20 to 450, en at each of the 14 ring states, overload, against an
       independent ring model); function_tt and function_corners; the rtl
       bench (rows logic_bench and logic_compared), which drives the datapath
       and sinc3 from the model's rate input against a reference written
       apart from the RTL
   * - 3
     - SAFF word captured on the next rising edge races the next decision
     - high
     - SAFF bits registered on the falling clk edge, counters on the rising edge
     - SAFF clk-to-q at tt, ss_cold and ff_hot (saff recorded run, section 2);
       function_tt
   * - 4
     - Model characterised on a lighter ring than the circuit
     - high
     - Characterisation on the analog top with every load
     - model_agreement at every corner: the dc bench characterises the
       analog top with tap buffers, wire loads and clocked SAFFs, and compares
       the model with the whole circuit at five levels
   * - 5
     - Start-up at ss_cold has no margin
     - high
     - Higher centre count and the centre leg; t_osc per ring at zero input and
       +250 mV
     - startup at every corner, both inputs, from a supply ramp and from a
       pd release, on the extracted core in both configurations
   * - 6
     - The agree run exceeds its time limit at ff_hot, and CI its aim
     - high
     - Short parallel jobs, minutes from the measured ff_hot cost
     - CPU seconds per simulated clock at tt and ff_hot and the CI wall time,
       reported in the README
   * - 7
     - Removing iref does not power the IP down
     - medium
     - pd opens the M1, copy and bias paths; en starts the rings from a
       settled bias
     - idd bench prints the pd current (pd_na); the startup bench's pd-release
       case shows the bias settling from power-down before en
   * - 8
     - The 8-bit code wraps on overload
     - medium
     - 10-bit code, centre leg keeps an overdriven ring running
     - ``tests/test_datapath.py`` overload case; overdrive recorded run at tt
       (section 2)
   * - 9
     - A shorted R_deg as the model fault would time out rather than be caught
     - medium
     - The model fault is a transconductor slip that keeps ring frequencies
       below double
     - The model fault (``tests/faults/rdeg_interleave.patch``), one letter
       of the degeneration interleave mistyped, so side A draws seven segments
       and side B five; no ring reaches twice its nominal count, and the fault
       must be caught as spec:sndr at every corner; its rerun time in the
       README

2 Second review
---------------

A second reading of the plan and the specification raised one case, which was
then simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The two rings can lock to each other near equal frequency through
       coupling between their taps, a dead zone that no row sees
     - high
     - With 0.1 fF between neighbouring taps of A and B the rings locked up
       to 2 mV on the schematic, and with 0.01 fF the 1 mV difference was
       18 % low. The drawn core shields ring A's taps from ring B's with
       grounded metal on the centre line, feeds each ring from its own supply
       branch, and has no extracted capacitor between an A tap and a B tap.
       Closed on the extracted core.
     - ring_lock row (at least 90 %) and tap_coupling row (at most 0.002 fF)
       of signoff/vco_core.toml at every corner; lock recorded run at tt

3 Review of the drawn-core and model steps
------------------------------------------

After the whole circuit first converted, the plan for the drawn core and the
model was reviewed again against the built circuit and its measured cost.
The findings and what covers each now are listed below. The last row was
not a reviewer's finding. The first model runs contradicted the plan
review's reading of the transconductor, and the row records that case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A fault planted in the core's schematic stops reaching the simulation
       once the core is drawn, because every bench simulates the extracted
       core
     - high
     - The startup fault moved to the bias cell, which stays schematic: its
       NMOS branch fed through a cascode on vbpc, the slip of the bias
       failure note. The R_deg fault was removed
     - ``tests/faults/bias_cascode.patch``, fails spec:startup in
       signoff/islark.toml with the core extracted (the pd-release case
       leaves vbpc at vdda at every corner)
   * - 11
     - The tap-coupling limit for the layout was looser than the ring-lock
       row it serves
     - high
     - Limit set at 0.005 fF and then tightened to 0.002 fF, because the
       ring-lock bench on the extracted core with 0.005 fF on every pair gave
       84.3 % at ff_hot (coupling limit failure note). The row first finds the
       equal-frequency input
     - ring_lock and tap_coupling rows of signoff/vco_core.toml; the largest
       A-to-B coupling is printed by the coupling bench from the extracted
       netlist
   * - 12
     - The sign-off run after the model step does not fit the first budget
     - high
     - KLU measured on a dc level at tt (22 % less CPU, means 0.025 code
       apart) and kept on the whole-circuit levels and the ring-lock bench;
       xtrtol stays 2; the configurations run one after another (sign-off
       time-out note); the ngspice jobs of the bench commands share as many
       slots as the machine has cores (oversubscribed jobs note)
     - CPU seconds per simulated clock at tt and ff_hot and the CI wall time
       in the README; solver note
   * - 13
     - A 2 % bound on the function figure under mismatch cannot hold
     - high
     - Span within 2 % of nominal and function at most 2.5 codes on two
       fixed-seed samples at tt, in a recorded run
     - ``make mismatch``, recorded in the mismatch note with where matching
       matters
   * - 14
     - The rtl bench cannot reach its coverage through characterised
       parameters
     - medium
     - The model gets a rate input used by the rtl bench alone
     - rtl.compared and rtl.failures (rtl bench, no corners): every residue
       of the count modulo 14, counts from 20 to 450 transitions per clock, en
       at each ring state and overload
   * -
     - The plan review found the transconductor's HD3 within its share at
       gm R_deg of 10 and M1's headroom sufficient at the slow corner; at
       ff_hot M1 came within its saturation voltage at the low end of the
       input, and the model's SNDR was 53.6 dB
     - high
     - M1 at 5/4, the NMOS mirror degeneration at 3 um, R_deg at 46 um, so
       that M1's drain sits lower and its overdrive exceeds its saturation
       voltage (SNDR curvature failure note)
     - sndr at every corner (model bench, characterised on the extracted
       core); gm_noise, startup and code_span rows for what the change
       costs; ``make gain`` for the gain against supply, since gm R_deg is
       now near 1.2 at tt

4 Review of the margin revision and the post-correction mode
------------------------------------------------------------

With the specification met, the plan went beyond it: a revision of vco_core
for margin, a post-correction mode fitted at start-up, and the whole analog
top drawn (Islark architecture, section 8). One reviewer read that plan, the
limits and the released circuit, and recomputed its figures by hand. No
requirement was eased. The post-correction mode is not built yet, so
findings 15 to 18 are covered by parts of that step, listed here until it
is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The cubic fit takes the outer calibration level to be exactly twice
       the inner one. A ratio error e moves beta by e / (3 (b/a) d^2), so
       0.2 % puts beta 53 to 73 % off, and the corrected output near
       60.5 dB at ff_hot
     - high
     - Ratio error held near 0.03 % by ladder units sized and interleaved
       for it, with the ratio of a fixed-seed mismatch sample carried into
       the model. A fit on one constant step added at each level is the
       alternative where that area is too large
     - Post-correction step: the calibration-levels bench prints the level
       ratio at every corner, and the corrected HD3 row runs on both
       mismatch samples
   * - 16
     - A corrected SNDR of 68 dB lies above the noise floor. Without HD3 the
       released model sits at -66.7 dB (tt) and -65.0 dB (ff_hot), and ring
       phase noise is the largest share at 60 uVrms (estimate)
     - high
     - Corrected rows of HD3 of dout_c at most -72 dBc and SNDR of dout_c at
       least 66 dB. The core revision gets a ring phase-noise share of at
       most 40 uVrms, which puts the floor near 68.5 dB
     - Post-correction step: the corrected HD3 and SNDR rows at every
       corner. The ring phase-noise share is the ring_noise stretch row at
       every corner now, from each characterisation of the model bench
   * - 17
     - At ss_cold the calibration ladder's top tap sits at 0.467 V, 42 mV
       above the input range and 29 mV above the highest characterised
       level, and at ff_hot its bottom tap is at 0.167 V. The corrected row
       would rest on an extrapolated fit
     - medium
     - The ladder's current enters at the top and leaves at the bottom, and
       its centre tap is held at the pins' common mode through equal
       resistors between vinp and vinn, so every tap stays within
       0.3 V +- 117 mV
     - Post-correction step: the calibration-levels bench prints the centre
       tap against the pins' common mode at every corner
   * - 18
     - In the order 0, +d, -d, +2d, -2d, 0 a linear drift leaves its whole
       step in Y2 - 2 Y1, and the zero-input slots never enter the fit. About
       110 uV of drift at the input over the sequence moves beta by 10 %
     - medium
     - Time-symmetric order +d, -d, +2d, -2d, -2d, +2d, -d, +d, in which
       every level has the same mean time
     - Post-correction step: an rtl bench case adds a linear drift and holds
       beta within one step of its drift-free value
   * - 19
     - The revision's targets loosened rows although no row may lose margin.
       The span at ss_cold could fall from 110 to 95 codes, raw SNDR to
       60 dB at tt and ss_cold, and the supply current rise to 90 uA, which
       the calibration reference's 1 uA during conversion would then exceed
     - medium
     - The targets are the new floors of their rows: raw SNDR at least 62 dB
       at every corner, the span at ss_cold at least 100 codes as an explicit
       trade, and a calibration reference that conducts only while cal is
       high
     - Every row at every corner on the revised core, which is not built
       yet (core revision failure note), and until then on the released
       core; the idd bench, with cal low once the calibration reference
       exists

5 Review of the sign-off cost and the core release
--------------------------------------------------

After five recorded attempts at the core revision on its schematic, and
clean-clone runs of 112 to 117 minutes against CI's 120, the plan was
revised: a sign-off cost step, then the release of the revised core
(Islark architecture, sections 8.1 and 8.4). One reviewer read the revised
plan, the limits and the project as built, and recomputed the budget from
costs measured at that review. No requirement was eased. The core release
was built after it, and findings 20, 23 and 24 are covered there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - function_corners is one clock's largest departure, and a first
       sample moved against en is a fresh draw of ring phases, which a
       40-clock mean hides
     - high
     - In the cost step, only cuts that keep every job's codes identical
       clock by clock: no sample moved against en; the drawn core's first
       codes checked against its later ones in the core release
     - The dc and ramp decks' stop brought to 2 ns after their last read,
       with en, reset and every clock edge where they were; the old and
       new dc deck compared clock by clock at every corner on short jobs
       (solver note, section 5). The dc bench prints each job's first
       code against its later codes: at ss_cold on the drawn revised core
       the first codes depart by at most 1.74 codes, as far as the later
       ones (CI run of 36f08f2, README section 2)
   * - 21
     - A gate that only counts processes, with minutes from CPU, times out
       the short benches; counted plain decks are still launched beside 8
       running jobs, and waiting stand-ins that count themselves deadlock
     - high
     - One admission point for every long ngspice job, counting only
       running simulators, with a slot kept for short jobs; minutes 1.5
       times the clean-clone wall time
     - islark.gate and its tests (admission rule, the order of the queue, a
       short job past a queue of long ones); every plain deck of both
       configurations runs as one job of the gate (islark.deck), the supply
       bench as one job a level and sample (islark.supply); ``make
       signoff`` prints the sampled count of ngspice processes and the
       minutes above the core count; README, simulation cost
   * - 22
     - 480 to 610 CPU minutes do not fit a 75-minute run on 8 cores, and the
       supply bench's full-scale levels at the dc bench's settings would run
       at trtol 7, measured 1 % low
     - high
     - A 90-minute budget for the whole CI run, aim 75; trtol 2 set
       explicitly where the supply tolerance is loosened, and only if codes
       stay within 0.05; the two configurations side by side
     - README, simulation cost: CPU and wall time of the clean-clone run;
       the supply tolerance trial (solver note, section 6); the dc and
       model benches' identical characterisation jobs run once in a
       sign-off run and copied (islark.share and its tests); pytest beside
       the sign-off, its one ngspice job through the gate
   * - 23
     - With ring noise only a goal, a drawn core could pass the release
       rule and cap the corrected rows below 66 dB
     - high
     - A noise ceiling no lower than the release's in the release rule,
       printed at every corner with a goal of 68 dB
     - The noise_ceiling stretch row at every corner (islark.budget and
       its tests): 68.76, 70.08 and 67.94 dB on the revised core against
       the released core's 65.73, 68.20 and 63.87 (README, section 2)
   * - 24
     - The model fault is no longer caught on the revised core, and the
       layout patches would not apply to a new script
     - medium
     - Both layout patches remade; the model fault an asymmetric
       transconductor slip, sized with the model at every corner
     - Both layout patches remade for the revised core's script; the model
       fault (R_deg interleave, A seven segments and B five) caught by
       spec:sndr at 44.6, 47.6 and 40.2 dB, the layout fault by LVS, in the
       CI run of 36f08f2

6 Recorded runs
---------------

The runs outside sign-off are listed below with the note that records each.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Content
     - Record
   * - ``make saff``, ``make overdrive``
     - SAFF clk-to-q and kickback; codes under a 300 mV overdrive
     - SAFF note; README
   * - ``make lock``
     - ring frequency difference from 0 to 8 mV with coupling between the
       rings' taps, on the schematic
     - start-up and ring-lock note, section 6.1
   * - ``make crossings``
     - each block's shortest bench at the four crossings of the ranges
     - crossings note
   * - ``make mismatch``
     - the dc bench's five levels on two fixed-seed samples at tt
     - mismatch note
   * - ``make offset``, ``make gain``
     - the zero-input code on 20 fixed-seed samples at tt; the span at
       1.62 V and 1.98 V at each corner
     - datasheet, section 6
   * - ``make revision`` (up to commit f8c32ee, removed when the
       revised core replaced the released one)
     - the core revision candidate's schematic at every corner: M1's
       operating points, gm noise, supply current (at tt), start-up, the
       span at both supply ends, the model and the phase steps, against
       the revision's targets
     - core revision failure note, fifth attempt

7 Where matching matters
------------------------

The code is the difference of two rings' counts, so only what differs
between the sides reaches it. Matching matters for the figures below, each
with its worst figure on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Devices that set it
     - Worst figure and run
   * - Zero-input offset (before trim, gates nothing)
     - R_deg, M1, the mirrors and the starving pairs of each side
     - 30.3 mV, the largest of 20 samples at tt, ``make offset`` on commit
       f0f9f99 (datasheet, section 6)
   * - supply_shift
     - the same, through unequal rise of the two rings with the supply
     - 1.90 % of span, ss_cold sample 1, supply bench of the CI run of
       36f08f2
   * - code_span and function under mismatch
     - unequal gains and stage delays of the two sides
     - span +1.54 % of nominal, largest departure 1.50 codes, ``make
       mismatch`` at tt on commit f0f9f99 (mismatch note)
   * - ring_lock
     - layout symmetry of the two rings, which moves the equal-frequency
       input
     - 98.71 %, tt, ring_lock bench of the CI run of 36f08f2
