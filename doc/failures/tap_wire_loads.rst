Uneven tap loads from neighbouring tap wires
============================================

The first extraction of the drawn core (`make coupling`, which runs
`signoff extract` and `python3 -m islark.coupling`) gave the taps of each
ring from 3.90 to 4.34 fF of wiring, 11 % apart. Tap 2 and tap 3 were
coupled by 1.27 fF, where most other neighbouring taps had about 0.53 fF.

Cause
-----

The tap wires ran on plain m2 tracks 0.6 um apart. The folded stage order
makes each pair of neighbouring tracks overlap over a different length, up to
about 4.5 um for taps 2 and 3, so the coupling between taps, and with it the
load of each tap, followed the stage order. Once the tracks were shielded,
the same command still showed 0.83 fF between taps 6 and 0 and 0.81 fF
between taps 2 and 3, against 0.48 to 0.54 fF for the other consecutive
pairs. In those two pairs the output riser of one stage stands next to the
input riser of the following position, which carries the other tap of the
pair.

Fix
---

A grounded m2 line runs between every two tap wires (track pitch 1.2 um), a
grounded m1 riser runs between every two stages, and the input riser of each
stage was moved 0.4 um further from its output riser. Taps 1 to 6 now carry
6.56 to 6.65 fF and consecutive taps are coupled by 0.48 to 0.62 fF. Tap 0
carries 7.12 fF, because the NAND's enable PMOS and its m2 link also sit on
it.
