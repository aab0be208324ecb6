SNDR short at ff_hot from ring curvature
========================================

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

The row asks for at least 56 dB at every corner, so ff_hot misses it by
2.4 dB. This is the first recorded attempt on the row.

Cause
-----

Even-order terms cancel between the sides and the transconductors are
linear to well under this level (gm R_deg above 10), so the third-order
term comes from the rings: the frequency of a current-starved ring bends
against its starving current, and more so at the high currents of ff_hot.
The error budget allotted 79 uVrms to Kvco curvature (HD3 near -64 dBc);
the characterised fits give HD3 of -58 dBc at tt and -54 dBc at ff_hot.

Fix
---

Not made yet. The relative swing of each side is set by the drop across
R_deg, not by its value, so a longer R_deg does not help. The candidates
are a larger centre leg, which lowers the relative swing of each ring at
the cost of span (ss_cold keeps 103 codes against 80), a ring whose
frequency follows its current more linearly at high current, and the
digital post-correction of Kvco that the specification names as later
work. Each needs the core redrawn and extracted again.

For the first candidate, HD3 falls with the square of each side's relative
swing. A centre leg that takes enough of the ring current to cut that swing
by 18 %, at the same centre count, would lower HD3 by about 3.4 dB
(ff_hot near -57.3 dBc), and would take the span at ss_cold from 103 to
about 85 codes against the limit of 80. This estimate is hand arithmetic on
the fits above and has not been simulated.
