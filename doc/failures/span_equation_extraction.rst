Span equation on the schematic ring
===================================

On the revised core the error budget's span equation gave 130.3 codes at tt
against the dc bench's 110.25, 18 % over, beyond the 15 % that its test
(tests/test_span_budget.py) allows. The release's core had stayed within it.

Cause
-----

The equation is span = 2 FS x N_c / ((V_R + I/gm)(1 + centre share)). Its
test took every input from one deck on the schematics: the transconductor's
operating point and the ring's centre count N_c from a short transient. The
dc bench runs the drawn core as extracted. A transient of the analog top at
tt with the inputs at 0.3, 0.25 and 0.35 V on the schematics, run once
outside the repository, gave 230.9 transitions per clock at the common mode
and a relative gain of 1.12 per volt of one side's input; the dc bench's
characterisation of the extracted core (CI run of 36f08f2) gave 202.2 and
1.09. The equation's gain, 1/((0.593 + 0.197) V x 1.119) = 1.13 per volt,
was right within 4 %; the centre count was 14 % high, because the drawn
wiring on the revised core's taps slows the rings that much.

Fix
---

The centre count now comes from the same transient on the analog top with
the extracted core in place of the core's schematic: the test runs
``signoff extract`` on the drawn core into its own folder and includes the
netlist that it writes (tests/cases/centre_count.sp). The operating point
stays on the schematics, since the extraction adds only capacitance. At
commit f0f9f99 with this test the centre count is 199.8 and the equation
gives 112.9 codes against 110.25, 2.4 % over. The test is no longer
expected to fail.
