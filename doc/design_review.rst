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
     - code_span at every corner (span bench); the span equation of the error
       budget against the span bench at tt (``tests/test_budget.py``)
   * - 2
     - Falling-edge counter merged as if it counted at phase 0; counters
       related by reset release
     - high
     - k = R - [p >= p_rise] or F - [p >= p_fall], counters cleared while en
       is low
     - ``tests/test_datapath.py`` (every residue of the count modulo 14, counts
       20 to 450, en at each of the 14 ring states, overload, against an
       independent ring model); function_tt and function_corners. The rtl
       bench of the third step adds the model-driven run.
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
     - model_agreement, third step (pending)
   * - 5
     - Start-up at ss_cold has no margin
     - high
     - Higher centre count and the centre leg; t_osc per ring at zero input and
       +250 mV
     - startup at every corner, both inputs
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
     - idd bench prints the pd current (pd_na); startup starts from en with pd
       low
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
     - The model fault's rerun time, third step (pending)

2 Runs for this step
--------------------

The SAFF clk-to-q, the overdrive run and the ring-lock run are recorded runs.
Their figures are in the README's results, each with the run that made it.

3 Second review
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
     - Held on the schematic. With 0.1 fF between neighbouring taps of A and
       B the rings lock up to 2 mV (0.04 code for 0.46 expected) and are
       pulled up to 6 mV. With 0.01 fF the 1 mV difference is 18 % low and
       nothing locks. The layout must hold the coupling between the two rings'
       taps under 0.01 fF, with shields between A's and B's taps and a supply
       branch for each ring.
     - lock recorded run at tt, 0 to 8 mV, with 0, 0.01 and 0.1 fF; the run on
       the extracted vco_core waits for the layout and is on the pending
       list
