Islark transconductor noise: each side with its mirror, input-referred
* ----------------------------------------------------------------------------
* gm_noise.sp -- input-referred noise of gm A and gm B, 0.5 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include ../cells/vco_core.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* weights of the NMOS and PMOS control voltages, set from the replicas
.param kna = 1
.param kpa = 1
.param knb = 1
.param kpb = 1

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vdda   vdda   0      {vdd}
Vpd    pd     0      0
Ven    en     0      0

* Noiseless reference: its noise reaches both sides alike and cancels in y.
Iref   iref   0      1u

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
* Probe
* ----------------------------------------------------------------------------

* One conducting ring stage per control voltage, fed through noiseless
* copies so that neither its load nor its own noise enters the figure. The
* output is the relative change of the two starving currents, averaged,
* which is what moves the ring frequency.
Bcna   cna    0      v = v(xcore.vctl_na)
Bcpa   cpa    0      v = v(xcore.vctl_pa)
Bcnb   cnb    0      v = v(xcore.vctl_nb)
Bcpb   cpb    0      v = v(xcore.vctl_pb)
XRna   rna    cna    sna    0      sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.8 ad=1.1 as=1.1 pd=8.18 ps=8.18
XRsna  sna    0      0      sky130_fd_pr__res_high_po w=0.69 l=10.5
XRpa   rpa    cpa    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.8 ad=0.99 as=0.99 pd=7.38 ps=7.38
XRnb   rnb    cnb    snb    0      sky130_fd_pr__nfet_01v8_lvt w=3.8 l=0.8 ad=1.1 as=1.1 pd=8.18 ps=8.18
XRsnb  snb    0      0      sky130_fd_pr__res_high_po w=0.69 l=10.5
XRpb   rpb    cpb    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.8 ad=0.99 as=0.99 pd=7.38 ps=7.38
Vrna   vdda   rna    {vdd/2}
Vrpa   rpa    0      {vdd/2}
Vrnb   vdda   rnb    {vdd/2}
Vrpb   rpb    0      {vdd/2}
Bouta  outa   0      v = {kna}*v(xcore.vctl_na) - {kpa}*v(xcore.vctl_pa)
Boutb  outb   0      v = {knb}*v(xcore.vctl_nb) - {kpb}*v(xcore.vctl_pb)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
op
set ina = "$&i(vrna)"
set ipa = "$&i(vrpa)"
set inb = "$&i(vrnb)"
set ipb = "$&i(vrpb)"
ac lin 1 10 10
let kna = 0.5*mag(i(vrna))/mag(v(xcore.vctl_na))/abs($ina)
let kpa = 0.5*mag(i(vrpa))/mag(v(xcore.vctl_pa))/abs($ipa)
let knb = 0.5*mag(i(vrnb))/mag(v(xcore.vctl_nb))/abs($inb)
let kpb = 0.5*mag(i(vrpb))/mag(v(xcore.vctl_pb))/abs($ipb)
alterparam kna = $&kna
alterparam kpa = $&kpa
alterparam knb = $&knb
alterparam kpb = $&kpb
reset

alter vinn ac = 0
noise v(outa) vinp dec 20 0.5 10k
let vn_plus_uvrms = inoise_total*1e6
echo "vn_plus_uvrms = $&vn_plus_uvrms"

alter vinp ac = 0
alter vinn ac = 1
noise v(outb) vinn dec 20 0.5 10k
let vn_minus_uvrms = inoise_total*1e6
echo "vn_minus_uvrms = $&vn_minus_uvrms"
.endc

.end
