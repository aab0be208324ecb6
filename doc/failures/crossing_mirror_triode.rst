Mirror diode in triode at fast devices with high resistors
==========================================================

``make crossings`` on the revised core (commit f0f9f99, the drawn core
extracted) gave 60.16 uVrms of input noise for each transconductor at the
crossing of fast devices, 1.98 V and 70 °C with the resistors high
(ff_passives_high), against the specification's 30 uVrms. Every other
figure at every crossing met its limit. The dc level at +250 mV there gave
a mean code of 42.0, against 55 to 56 at the sign-off corners, so the
span at that crossing is near 84 codes if the levels are symmetric.

Cause
-----

The level shift R_ls carries the centre leg's 2 uA from the NMOS diode's
gate to its drain, so the diode's drain sits I_c R_ls under its gate. The
diode stays saturated only while I_c R_ls is smaller than its threshold
less its saturation voltage. The lvt diode's threshold is lowest with fast
devices, and the res_high_po drop is largest with high resistors, which the
sign-off corners never pair. Operating points of the analog top with the
input at +250 mV, run once outside the repository on the schematics (the
extraction adds only capacitance), gave the figures below for the diode of
side A, the side of least current, and M1 of side B, the side of least
M1 margin.

==================  ============  ============  ============  ============
Case                Diode V_DS    Diode V_DSAT  M1 V_SD       M1 V_SDSAT
                    (V)           (V)           (V)           (V)
==================  ============  ============  ============  ============
tt                  0.213         0.143         0.732         0.371
ss_cold             0.413         0.101         0.583         0.275
ff_hot              0.263         0.191         0.638         0.498
ff_passives_high    0.143         0.184         0.693         0.454
==================  ============  ============  ============  ============

At ff_passives_high the diode's g_ds is a third of its g_m (5.0e-5 against
1.46e-4 S), so the mirror's gain falls and its noise rises at the ring.
The sum of both margins is about 0.21 V at both fast cases. The level
shift can only move it between M1 and the diode, so a shorter R_ls alone
would take the margin from M1 at ff_hot, where M1 sets the curvature.

Fix
---

Not yet made. The case is listed in signoff/pending. A fix needs a level
shift that tracks the diode's threshold rather than a resistor, or more
room between the two devices, and therefore a new core drawn and signed
off. The sign-off corners do not show the case, so it is checked by the
gm_noise bench at ff_passives_high in ``make crossings``.
