Reference switch that starves the bias at ss_cold
=================================================

An operating point of the calibration ladder at ss_cold gave 0.8 uA where
1 uA was drawn. The bias cell itself takes only 0.40 uA of the host's
1 uA at ss_cold: the iref pin sits at 25 mV, with the host's sink mirror in
triode, and vbp at 0.87 V. At tt the pin sits at 1.03 V and the reference
is 1.03 uA. Every current copied from vbp, the transconductors' centre legs
among them, runs at about 40 % of its design value at ss_cold in the
signed-off circuit. Every row is still met there (span 102.75 codes,
start-up 60.2 ns), because the characterisation and the benches run the
circuit as it is, but the ss_cold figures are not those of the intended
bias.

Cause
-----

The reference switch XMref, a pfet_01v8 of 1/0.15 with its gate on pd,
passes the reference from the diode to the pin. Its source is the diode's
gate, vbp, so its gate drive is only vbp with pd low: 0.87 V at ss_cold and
1.62 V, close to the regular-threshold device's own threshold at 0 °C. The
switch's drop takes all of the host sink's compliance.

Fix
---

Not yet made in the signed-off circuit. The case is listed in
signoff/pending. An lvt switch of 1/0.35 restored 1.00 uA at ss_cold and
left ff_hot at 1.06 uA in an operating point run once outside the
repository. It changes every ss_cold figure, so it lands with the next
whole sign-off run.
