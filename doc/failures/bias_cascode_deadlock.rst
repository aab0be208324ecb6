Bias cascodes resting off
=========================

The first bias cell fed its NMOS branch through a cascoded PMOS mirror whose
gate was vbpc. At the operating point both cascodes rested off: vbpc sat at
1.51 V, no current reached the quarter-width diode that should pull it down,
and the reference sink drove vbp to -2.1 V.

Cause
-----

vbpc depended on a branch that itself needed vbpc, so the circuit had a
second stable state with every branch off.

Fix
---

The NMOS bias branch is fed from vbp alone, without a cascode. The reference
sink then pulls vbp down, the branch conducts, vbpc follows, and the
reference cascode turns on. The operating point at tt (span bench, level
deck log) gives vbp 1.05 V and vbpc 0.77 V.
