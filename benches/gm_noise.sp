Islark transconductor noise: each side with its mirror, input-referred
* ----------------------------------------------------------------------------
* gm_noise.sp -- input-referred noise of gm A and gm B, 0.5 Hz to 10 kHz
* ----------------------------------------------------------------------------

.include ../cells/vco_core.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* weights of the NMOS and PMOS control voltages, set from the probes and the
* ring replica
.param kna = 1
.param kpa = 1
.param knb = 1
.param kpb = 1

.param periods = 16
.param skip    = 6
.csparam periods_cs = {periods}
.csparam skip_cs    = {skip}
.csparam half_cs    = {vdd/2}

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

* One starving pair of the ring per side, its gates fed through noiseless
* copies so that neither its load nor its own noise enters the figure, its
* drains held at half the supply. It gives each starving current and its
* transconductance at the operating point.
Bcna   cna    0      v = v(xcore.vctl_na)
Bcpa   cpa    0      v = v(xcore.vctl_pa)
Bcnb   cnb    0      v = v(xcore.vctl_nb)
Bcpb   cpb    0      v = v(xcore.vctl_pb)
Xpra   vdda   0      cna    cpa    topa   bota   ring_starve
Xprb   vdda   0      cnb    cpb    topb   botb   ring_starve
Vtopa  topa   0      {vdd/2}
Vbota  vdda   bota   {vdd/2}
Vtopb  topb   0      {vdd/2}
Vbotb  vdda   botb   {vdd/2}

* A third starving pair with its gates held at the operating point by
* sources, whose current noise is the pair's own. The characterisation turns
* it into ring phase noise, an estimate from .noise.
Vown_n own_gn 0      0.7
Vown_p own_gp 0      1.0
Xown   vdda   0      own_gn own_gp owntop ownbot ring_starve
Vown_t owntop 0      {vdd/2}
Vown_b vdda   ownbot {vdd/2}
Hown_n own_in 0      Vown_b 1
Hown_p own_ip 0      Vown_t 1

* The output is the ring's relative frequency change, the weighted sum of the
* relative changes of its two starving currents.
Bouta  outa   0      v = {kna}*v(xcore.vctl_na) - {kpa}*v(xcore.vctl_pa)
Boutb  outb   0      v = {knb}*v(xcore.vctl_nb) - {kpb}*v(xcore.vctl_pb)

* ----------------------------------------------------------------------------
* Ring replica for the weights
* ----------------------------------------------------------------------------

* A running ring at the operating point of side A, its control voltages
* forced by the control block. Every tap carries the loads that the analog
* top gives it: two SAFF inputs, a kit buffer with its output load, and the
* tap wire. The SAFF clock is held low, so the SAFFs load the taps as in
* their reset phase and give no kickback to the measured periods.
Vrn    rvn    0      0.7
Vrp    rvp    0      1.0
Vren   ren    0      pwl(0 0 2n 0 3n {vdd})
Vrclk  rclk   0      0
Xring  vdda   0      rvn    rvp    ren
+      rt0    rt1    rt2    rt3    rt4    rt5    rt6    ring

* SAFF k compares tap k with tap k+1
Xrs0   vdda   0      rclk   rt0    rt1    rq0    rqb0   saff
Xrs1   vdda   0      rclk   rt1    rt2    rq1    rqb1   saff
Xrs2   vdda   0      rclk   rt2    rt3    rq2    rqb2   saff
Xrs3   vdda   0      rclk   rt3    rt4    rq3    rqb3   saff
Xrs4   vdda   0      rclk   rt4    rt5    rq4    rqb4   saff
Xrs5   vdda   0      rclk   rt5    rt6    rq5    rqb5   saff
Xrs6   vdda   0      rclk   rt6    rt0    rq6    rqb6   saff

* tap buffers, tap 0's output on a datapath pin, the others on a wire
Xrb0   rt0    0      0      vdda   vdda   rb0    sky130_fd_sc_hd__buf_1
Xrb1   rt1    0      0      vdda   vdda   rb1    sky130_fd_sc_hd__buf_1
Xrb2   rt2    0      0      vdda   vdda   rb2    sky130_fd_sc_hd__buf_1
Xrb3   rt3    0      0      vdda   vdda   rb3    sky130_fd_sc_hd__buf_1
Xrb4   rt4    0      0      vdda   vdda   rb4    sky130_fd_sc_hd__buf_1
Xrb5   rt5    0      0      vdda   vdda   rb5    sky130_fd_sc_hd__buf_1
Xrb6   rt6    0      0      vdda   vdda   rb6    sky130_fd_sc_hd__buf_1
Crb0   rb0    0      5f
Crb1   rb1    0      3f
Crb2   rb2    0      3f
Crb3   rb3    0      3f
Crb4   rb4    0      3f
Crb5   rb5    0      3f
Crb6   rb6    0      3f

* tap wires
Crt0   rt0    0      4f
Crt1   rt1    0      4f
Crt2   rt2    0      4f
Crt3   rt3    0      4f
Crt4   rt4    0      4f
Crt5   rt5    0      4f
Crt6   rt6    0      4f

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
set failed = 0

* operating point and probe transconductances
op
set vna = "$&v(xcore.vctl_na)"
set vpa = "$&v(xcore.vctl_pa)"
set ina = "$&i(vbota)"
set ipa = "$&i(vtopa)"
set inb = "$&i(vbotb)"
set ipb = "$&i(vtopb)"
set vnb = "$&v(xcore.vctl_nb)"
set vpb = "$&v(xcore.vctl_pb)"
ac lin 1 10 10
let gna = mag(i(vbota))/mag(v(xcore.vctl_na))
let gpa = mag(i(vtopa))/mag(v(xcore.vctl_pa))
let gnb = mag(i(vbotb))/mag(v(xcore.vctl_nb))
let gpb = mag(i(vtopb))/mag(v(xcore.vctl_pb))
let step_n = 0.01*abs($ina)/gna
let step_p = 0.01*abs($ipa)/gpa
set gna = "$&gna"
set gpa = "$&gpa"
set gnb = "$&gnb"
set gpb = "$&gpb"
set step_n = "$&step_n"
set step_p = "$&step_p"

* ring period at the operating point, which sets every window below
* A failed meas keeps the value it had, so each starts at -1.
alter vrn dc = $vna
alter vrp dc = $vpa
save rt0
tran 0.1n 250n
let guess_first = -1
let guess_last = -1
meas tran guess_first when v(rt0)=half_cs fall=2
meas tran guess_last when v(rt0)=half_cs fall=4
let t_stop = 250n
if guess_first > 0 and guess_last > guess_first
  let t_stop = 3n + (skip_cs + periods_cs + 2)*(guess_last - guess_first)/2
else
  set failed = 1
end
set t_stop = "$&t_stop"
destroy all

* Each starving current is stepped by 1 % alone, and the frequency moves by
* less than that, so the periods are taken at reltol 1e-4. At tt, halving
* it moved neither weight by more than 0.01 %, and reltol 5e-6 with chgtol
* 5e-16 moved them by 0.05 %.
option reltol=1e-4
foreach case 0 1 2
  let vn = $vna
  let vp = $vpa
  if $case = 1
    let vn = $vna + $step_n
  end
  if $case = 2
    let vp = $vpa - $step_p
  end
  alter vrn dc = $&vn
  alter vrp dc = $&vp
  save rt0
  tran 0.1n $t_stop
  let fall_last = skip_cs + periods_cs
  let ring_first = -1
  let ring_last = -1
  meas tran ring_first when v(rt0)=half_cs fall=$&skip_cs
  meas tran ring_last when v(rt0)=half_cs fall=$&fall_last
  let ring_f = 1
  if ring_first > 0 and ring_last > ring_first
    let ring_f = periods_cs/(ring_last - ring_first)
  else
    set failed = 1
  end
  if $case = 0
    set f_op = "$&ring_f"
  end
  if $case = 1
    set f_n = "$&ring_f"
  end
  if $case = 2
    set f_p = "$&ring_f"
  end
  destroy all
end
option reltol=1e-3

if $failed = 1
  echo "ring replica: a period was not measured"
  echo "weight_n = failed"
  echo "weight_p = failed"
  echo "vn_plus_uvrms = failed"
  echo "vn_minus_uvrms = failed"
  quit 1
end

* weights, relative frequency change per relative current change
* Side B takes the weights of side A, whose operating point it shares.
let ring_mhz = $f_op*1e-6
let weight_n = 100*($f_n/$f_op - 1)
let weight_p = 100*($f_p/$f_op - 1)
echo "ring replica at $&ring_mhz MHz"
echo "weight_n = $&weight_n"
echo "weight_p = $&weight_p"
let kna = weight_n*$gna/abs($ina)
let kpa = weight_p*$gpa/abs($ipa)
let knb = weight_n*$gnb/abs($inb)
let kpb = weight_p*$gpb/abs($ipb)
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

* spectra for the model: each side input-referred, then the starving pair's
* own current noise at the operating point of side A
* The characterisation reads these files and the current line; the bench's
* figures above do not depend on them.
setplot noise1
wrdata gm_a_spectrum.txt inoise_spectrum
setplot noise3
wrdata gm_b_spectrum.txt inoise_spectrum
alter vinn ac = 0
alter vown_n dc = $vna
alter vown_p dc = $vpa
op
echo "own_current $&i(vown_b) $&i(vown_t) weights $&weight_n $&weight_p" > own_current.txt
noise v(own_in) vinp dec 10 0.5 1.28meg
setplot noise5
wrdata own_n_spectrum.txt onoise_spectrum
noise v(own_ip) vinp dec 10 0.5 1.28meg
setplot noise7
wrdata own_p_spectrum.txt onoise_spectrum
.endc

.end
