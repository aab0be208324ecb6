Islark ring lock: frequency difference near zero input with tap coupling
* ----------------------------------------------------------------------------
* lock.sp -- phase drift of ring B against ring A for small inputs
* ----------------------------------------------------------------------------

.include ../cells/vco_core.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* 0.005 fF between neighbouring taps of A and B is the layout's limit. Other
* values come from the command line (signoff sim ... --at ccouple=0.1f).
.param ccouple = 0.005f
.param cload   = 10f
.param ten     = 50n
.csparam ten_cs = {ten}
.csparam half_cs = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vdda   vdda   0      {vdd}
Vpd    pd     0      0
Ven    en     0      pwl(0 0 {ten} 0 {ten+1n} {vdd})
Iref   iref   0      1u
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

* tap loads and coupling
Cla0 a0 0 {cload}
Cla1 a1 0 {cload}
Cla2 a2 0 {cload}
Cla3 a3 0 {cload}
Cla4 a4 0 {cload}
Cla5 a5 0 {cload}
Cla6 a6 0 {cload}
Clb0 b0 0 {cload}
Clb1 b1 0 {cload}
Clb2 b2 0 {cload}
Clb3 b3 0 {cload}
Clb4 b4 0 {cload}
Clb5 b5 0 {cload}
Clb6 b6 0 {cload}
Cc0 a0 b0 {ccouple}
Cc1 a1 b1 {ccouple}
Cc2 a2 b2 {ccouple}
Cc3 a3 b3 {ccouple}
Cc4 a4 b4 {ccouple}
Cc5 a5 b5 {ccouple}
Cc6 a6 b6 {ccouple}

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Each level times 100 periods of each ring after 10 of settling. The
* frequency difference is given in transitions per 2.56 MHz clock, the code
* that the datapath would give; locked rings give none. The 1 mV step is
* then printed as a share of the mean gain from 0 to 8 mV.
.control
set num_threads=1
* Looser tolerances pull two nearly equal rings onto one frequency in the
* solver, so the difference is taken at a hundredth of the default reltol.
option reltol=1e-5
foreach level_mv 0 1 2 4 6 8
  let vp = 0.3 + $level_mv*0.5e-3
  let vn = 0.3 - $level_mv*0.5e-3
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  save a0 b0
  tran 1n 3.2u
  meas tran a_first when v(a0)=half_cs rise=10
  meas tran a_last when v(a0)=half_cs rise=110
  meas tran b_first when v(b0)=half_cs rise=10
  meas tran b_last when v(b0)=half_cs rise=110
  let period_a = (a_last - a_first)/100
  let period_b = (b_last - b_first)/100
  let diff_codes = 14*(1/period_b - 1/period_a)/2.56e6
  echo "lock level_mv $level_mv period_a_ns $&period_a period_b_ns $&period_b diff_codes $&diff_codes"
  set diff_$level_mv = "$&diff_codes"
  destroy all
end

let gain_8mv = ($diff_8 - $diff_0)/8
let step_1mv = $diff_1 - $diff_0
let gain_ratio_pct = 100*step_1mv/gain_8mv
echo "gain_8mv_codes = $&gain_8mv"
echo "step_1mv_codes = $&step_1mv"
echo "gain_ratio_pct = $&gain_ratio_pct"
.endc

.end
