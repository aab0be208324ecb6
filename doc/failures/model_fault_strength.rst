Model fault too weak at ss_cold
===============================

The first model fault shortened every degeneration segment, so that R_deg
was 0.75 and then 0.6 of its drawn length on both sides. Each variant was
characterised on the extracted core through a scratch sign-off
configuration and run in the model for 2^16 codes (seed 1). At tt the
0.75 variant gave 56.2 dB and the 0.6 variant 54.9 dB, against 57.7 dB
without a fault. A 0.5 variant at ss_cold gave 58.3 dB, where the nominal
core gives 61.6 dB, so the fault would not have been caught at every
corner.

Cause
-----

A change that is the same on both sides leaves even-order terms cancelled,
and the relative swing of each side is set by the drop across R_deg, not
by its value. Only the rings' curvature at a higher current moved HD3, by
about 3 dB.

A first try at an unequal split (seven segments on side A and five on B)
then failed in the characterisation's noise deck: the extracted core no
longer matched its schematic, so its internal nets lost their names and
the probes of vctl_na and vctl_pa found floating nodes.

Fix
---

The layout script labels the four vctl trunks, so the probes find them in
any extracted netlist, and the planted fault is the mistyped interleave
(seven and five segments). Its even-order distortion does not cancel, and
the whole sign-off run of commit 34e7661 gave 41.6, 46.6 and 37.4 dB at tt,
ss_cold and ff_hot with it planted.
