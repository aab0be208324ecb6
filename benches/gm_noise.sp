Islark transconductor noise: each side with its mirror, input-referred
* ----------------------------------------------------------------------------
* gm_noise.sp -- input-referred noise of gm A and gm B, 0.5 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include ../cells/vco_core.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vdda   vdda   0      {vdd}
Vpd    pd     0      0
Ven    en     0      0

* reference sink through a kit mirror
Iref   vdda   nref   1u
XMr1   nref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2   iref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 5 kOhm at the common mode
Vinp   vinp_s 0      dc 0.3 ac 1
Vinn   vinn_s 0      dc 0.3 ac 1
Rinp   vinp_s vinp   5k
Rinn   vinn_s vinn   5k

* ----------------------------------------------------------------------------
* DUT, each gm loaded by its resting ring
* ----------------------------------------------------------------------------

Xbias  vdda 0 iref pd vbp vbpc bias
Xcore  vdda 0 vinp vinn vbp vbpc pd en
+      tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6
+      tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 vco_core

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* The ring follows the NMOS and PMOS control voltages about equally, so the
* output is their difference. The ring's own starving devices are left out,
* they belong to the ring phase noise.
.control
set num_threads=1
op
alter vinn ac = 0
noise v(xcore.vctl_na, xcore.vctl_pa) vinp dec 20 0.5 10k
setplot noise2
let vn_plus_uvrms = inoise_total*1e6
echo "vn_plus_uvrms = $&vn_plus_uvrms"
setplot const
alter vinp ac = 0
alter vinn ac = 1
noise v(xcore.vctl_nb, xcore.vctl_pb) vinn dec 20 0.5 10k
setplot noise4
let vn_minus_uvrms = inoise_total*1e6
echo "vn_minus_uvrms = $&vn_minus_uvrms"
.endc

.end
