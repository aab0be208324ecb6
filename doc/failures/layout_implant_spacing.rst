Implant spacing seen only by the KLayout deck
=============================================

The first complete layout of vco_core passed Magic's full rules and LVS in
`signoff run signoff/vco_core.toml --only drc,lvs,pex`, but the kit's KLayout
deck in the same run found 14 nsdm.1 and 15 psdm.1 violations inside the ring
stages and 18 ct.4 violations (mcon not covered by li) on the PMOS diodes.

Cause
-----

The two NMOS and the two PMOS of a ring stage were stacked 0.6 um apart.
With each implant drawn 0.125 um past its diffusion, 0.35 um was left between
the implants, against 0.38 um. Magic turns diffusion and implant into its own
device types and writes the implants back itself, so the drawn gap never
reached its checks. On a 4 um wide diffusion the licons of a column rounded
down to a shorter run than the mcons, so the outermost mcon stood past the
end of the li strip, which Magic, reading the mcon as a contact with its own
li, did not see either.

Fix
---

The stacked devices of a stage are 0.7 um apart, which leaves 0.45 um between
their implants, and the mcons of a column are kept inside both the diffusion
and the li strip. The next run of the same command passed all three checks.
