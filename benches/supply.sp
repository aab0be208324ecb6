Islark supply shift: zero-input code from 1.62 V to 1.98 V against the span
* ----------------------------------------------------------------------------
* supply.sp -- ring frequency difference at four levels, no datapath
* ----------------------------------------------------------------------------

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 50n
.csparam ten_cs   = {ten}
.csparam tclk_cs  = {tclk}
.csparam vdd_cs   = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Each level counts 20 ring periods of tap 0 after half a clock of settling,
* and turns the frequency difference into transitions per clock, which is
* the code that the datapath would give.
.control
set num_threads=1
* Default tolerances pull two nearly equal rings onto one frequency in the
* solver, so the difference is taken at a tenth of the default reltol.
option reltol=1e-4
foreach level 0 1 2 3
  let supply = vdd_cs
  let vd = 0
  if $level = 0
    let supply = 1.62
  end
  if $level = 1
    let supply = 1.98
  end
  if $level = 2
    let vd = 0.25
  end
  if $level = 3
    let vd = -0.25
  end
  let vp = 0.3 + vd/2
  let vn = 0.3 - vd/2
  alter vdda dc = $&supply
  alter vhost dc = $&supply
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  save xdut.tapa0 xdut.tapb0
  tran 1n 1.6u
  let half = supply/2
  let t_start = ten_cs + 0.5*tclk_cs
  meas tran a_first when v(xdut.tapa0)=$&half fall=1 td=$&t_start
  meas tran a_last when v(xdut.tapa0)=$&half fall=21 td=$&t_start
  meas tran b_first when v(xdut.tapb0)=$&half fall=1 td=$&t_start
  meas tran b_last when v(xdut.tapb0)=$&half fall=21 td=$&t_start
  let f_a = 20/(a_last - a_first)
  let f_b = 20/(b_last - b_first)
  let code = 14*(f_b - f_a)*tclk_cs
  let f_a_mhz = f_a*1e-6
  let f_b_mhz = f_b*1e-6
  echo "level $level vdda $&supply vdiff $&vd f_a_mhz $&f_a_mhz f_b_mhz $&f_b_mhz code $&code"
  if $level = 0
    set code_low = "$&code"
  end
  if $level = 1
    set code_high = "$&code"
  end
  if $level = 2
    set code_plus = "$&code"
  end
  if $level = 3
    set code_minus = "$&code"
  end
  destroy all
end
let span_codes = $code_plus - ($code_minus)
let shift_codes = $code_high - ($code_low)
let shift_pct = 100*abs(shift_codes)/span_codes
echo "span_codes = $&span_codes"
echo "shift_codes = $&shift_codes"
echo "shift_pct = $&shift_pct"
.endc

.end
