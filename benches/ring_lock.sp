Islark ring lock: gain 1 mV either side of equal ring frequency
* ----------------------------------------------------------------------------
* ring_lock.sp -- pulling between rings A and B on the loaded core
* ----------------------------------------------------------------------------

.include ../cells/vco_core.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Tap load
* ----------------------------------------------------------------------------

* One tap as the analog top loads it: its kit buffer, its wire estimate and
* the input side of the two SAFFs that compare it with its neighbours. The
* sample clock is held low, where each SAFF switch is off and cuts the latch
* off from the input device, so a tap sees little of a SAFF beyond these
* devices. Whole SAFFs would cost over three times the CPU at reltol 1e-5,
* and their kickback reaches both rings alike.
.subckt tap_load vdda vssa tap out

Xbuf   tap    vssa   vssa   vdda   vdda   out    sky130_fd_sc_hd__buf_1
Cwire  tap    vssa   4f

* SAFF input sides
* Sizes are copied from the saff cell and must follow it.
XMin1  drain1 tap    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw1  latch1 vdda   drain1 vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMin2  drain2 tap    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw2  latch2 vdda   drain2 vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch side held by its discharge devices
XMdis1 latch1 vdda   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdis2 latch2 vdda   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tap_load

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param ten    = 50n
.csparam half_cs = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

* Logic levels follow vdda through unit sources, as in the whole-circuit
* benches.
Vdda   vdda   0      {vdd}
Vpdu   pd_u   0      0
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)
Bpd    pd     0      v = v(vdda)*v(pd_u)
Ben    en     0      v = v(vdda)*v(en_u)

* reference sink, 1 uA through a kit mirror from the host supply
Vhost  vhost  0      {vdd}
Iref   vhost  nref   1u
XMr1   nref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2   iref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 5 kOhm
Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Rinp   vinp_s vinp   5k
Rinn   vinn_s vinn   5k

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

Xbias  vdda 0 iref pd vbp vbpc bias
Xcore  vdda 0 vinp vinn vbp vbpc pd en
+      a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vco_core

* wire estimates of the analog top
Cwbp   vbp    0      20f
Cwbpc  vbpc   0      20f
Cwen   en     0      10f
Cwpd   pd     0      10f

* ring A taps
Xla0   vdda 0 a0 clk_a tap_load
Xla1   vdda 0 a1 duma1 tap_load
Xla2   vdda 0 a2 duma2 tap_load
Xla3   vdda 0 a3 duma3 tap_load
Xla4   vdda 0 a4 duma4 tap_load
Xla5   vdda 0 a5 duma5 tap_load
Xla6   vdda 0 a6 duma6 tap_load

* ring B taps
Xlb0   vdda 0 b0 clk_b tap_load
Xlb1   vdda 0 b1 dumb1 tap_load
Xlb2   vdda 0 b2 dumb2 tap_load
Xlb3   vdda 0 b3 dumb3 tap_load
Xlb4   vdda 0 b4 dumb4 tap_load
Xlb5   vdda 0 b5 dumb5 tap_load
Xlb6   vdda 0 b6 dumb6 tap_load

* buffer outputs, a counter pin on tap 0 and dummy wire on the others
Clda   clk_a  0      5f
Cda1   duma1  0      3f
Cda2   duma2  0      3f
Cda3   duma3  0      3f
Cda4   duma4  0      3f
Cda5   duma5  0      3f
Cda6   duma6  0      3f
Cldb   clk_b  0      5f
Cdb1   dumb1  0      3f
Cdb2   dumb2  0      3f
Cdb3   dumb3  0      3f
Cdb4   dumb4  0      3f
Cdb5   dumb5  0      3f
Cdb6   dumb6  0      3f

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Each level times tap 0 of each ring after 10 periods of settling, from a
* common start at en. The levels at -8 mV and +8 mV give the gain and, by
* interpolation, the input of equal frequency, which layout asymmetry moves
* away from 0 mV. The two levels 1 mV either side of it time 100 periods, as
* the lock run does, because the pulling they show grows with the time since
* the common start. Far from lock the window does not matter, so the outer
* levels time 20 periods.
.control
set num_threads=1

* A short pilot at the default tolerance gives the slower ring's period,
* which sets the length of every level at each corner.
save a0 b0 en
tran 1n 0.6u
meas tran t_en when v(en)=half_cs rise=1
meas tran a5 when v(a0)=half_cs rise=5 td=$&t_en
meas tran a10 when v(a0)=half_cs rise=10 td=$&t_en
meas tran b5 when v(b0)=half_cs rise=5 td=$&t_en
meas tran b10 when v(b0)=half_cs rise=10 td=$&t_en
let period = (a10 - a5)/5
if (b10 - b5)/5 > period
  let period = (b10 - b5)/5
end
let t_short = t_en + 35*period
let t_long = t_en + 114*period
echo "pilot period_s $&period"
set t_short = "$&t_short"
set t_long = "$&t_long"
destroy all

* Looser tolerances pull two nearly equal rings onto one frequency in the
* solver, so every level runs at a hundredth of the default reltol.
option reltol=1e-5

* KLU took 23 % less CPU on the extracted core at tt with the same ratio
* within 0.1 point.
option klu
let v_equal = 0
foreach level 0 1 2 3
  let vd = -8e-3
  let count = 20
  set t_stop = $t_short
  if $level = 1
    let vd = 8e-3
  end
  if $level = 2
    let vd = v_equal - 1e-3
    let count = 100
    set t_stop = $t_long
  end
  if $level = 3
    let vd = v_equal + 1e-3
    let count = 100
    set t_stop = $t_long
  end
  let last = 10 + count
  let vp = 0.3 + vd/2
  let vn = 0.3 - vd/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  save a0 b0 en
  tran 1n $t_stop

  meas tran t_en when v(en)=half_cs rise=1
  meas tran a_first when v(a0)=half_cs rise=10 td=$&t_en
  meas tran a_last when v(a0)=half_cs rise=$&last td=$&t_en
  meas tran b_first when v(b0)=half_cs rise=10 td=$&t_en
  meas tran b_last when v(b0)=half_cs rise=$&last td=$&t_en
  let f_a = count/(a_last - a_first)
  let f_b = count/(b_last - b_first)
  let vd_mv = vd*1e3
  let f_a_mhz = f_a*1e-6
  let f_b_mhz = f_b*1e-6
  let df_khz = (f_b - f_a)*1e-3
  echo "level $level vdiff_mv $&vd_mv f_a_mhz $&f_a_mhz f_b_mhz $&f_b_mhz df_khz $&df_khz"
  set df_$level = "$&df_khz"
  destroy all

  * equal frequency and gain from the two outer levels
  if $level = 1
    let gain = ($df_1 - $df_0)/16
    let v_equal = (-8 - $df_0/gain)*1e-3
  end
end

let gain_step = ($df_3 - $df_2)/2
let gain_ratio_pct = 100*gain_step/gain
let v_equal_mv = v_equal*1e3
let gain_khz_per_mv = gain
echo "v_equal_mv = $&v_equal_mv"
echo "gain_khz_per_mv = $&gain_khz_per_mv"
echo "gain_ratio_pct = $&gain_ratio_pct"
.endc

.end
