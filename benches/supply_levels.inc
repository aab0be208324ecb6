* ----------------------------------------------------------------------------
* supply_levels.inc -- supply bench levels and figures, shared by its runs
* ----------------------------------------------------------------------------

* The deck that includes this file sets offset_only and gain_only.

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 50n
.csparam ten_cs   = {ten}
.csparam tclk_cs  = {tclk}
.csparam vdd_cs   = {vdd}

* The offset run takes the zero-input level at the corner's own supply
* alone, and the gain run both full-scale levels at 1.62 V and at 1.98 V.
.csparam offset_only_cs = {offset_only}
.csparam gain_only_cs   = {gain_only}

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

* Each level counts 10 ring periods of tap 0 after half a clock of settling,
* and turns the frequency difference into transitions per clock, which is
* the code that the datapath would give.
.control
set num_threads=1
* Default tolerances pull two nearly equal rings onto one frequency in the
* solver, so the difference is taken at a tenth of the default reltol.
option reltol=1e-4
set failed = 0

* Levels 0 and 1 take the zero-input code at 1.62 V and 1.98 V, 2 and 3 the
* full-scale levels at the corner's own supply, and 4 the zero-input code
* there. The gain change needs +250 mV at both supply ends, so 5 (1.62 V)
* and 7 (1.98 V) run where the corner's own supply is not that end. At a
* corner whose own supply is an end, levels 2 and 0 or 1 serve that end.
set levels = ( 0 1 2 3 4 5 7 )
if abs(vdd_cs - 1.62) < 1e-6
  set levels = ( 0 1 2 3 7 )
end
if abs(vdd_cs - 1.98) < 1e-6
  set levels = ( 0 1 2 3 5 )
end
if offset_only_cs > 0
  set levels = ( 4 )
end
if gain_only_cs > 0
  set levels = ( 5 6 7 8 )
end
foreach level $levels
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
  if $level = 5
    let supply = 1.62
    let vd = 0.25
  end
  if $level = 6
    let supply = 1.62
    let vd = -0.25
  end
  if $level = 7
    let supply = 1.98
    let vd = 0.25
  end
  if $level = 8
    let supply = 1.98
    let vd = -0.25
  end
  let vp = 0.3 + vd/2
  let vn = 0.3 - vd/2
  alter vdda dc = $&supply
  alter vhost dc = $&supply
  alter vinp dc = $&vp
  alter vinn dc = $&vn

  * The run is extended once where either ring has not made 11 falls, as the
  * slowest levels at ss_cold need. Fall 11 is
  * only measured once the last fall shows that it exists, so no measure
  * fails. A failed meas keeps the value it had, so each starts at -1.
  set window = 0.9u
  set measured = 0
  foreach attempt 1 2
    if $measured = 0
      save xdut.tapa0 xdut.tapb0
      tran 1n $window
      let half = supply/2
      let t_start = ten_cs + 0.5*tclk_cs
      let a_first = -1
      let a_second = -1
      let a_end = -1
      let b_first = -1
      let b_second = -1
      let b_end = -1
      meas tran a_first when v(xdut.tapa0)=$&half fall=1 td=$&t_start
      meas tran a_second when v(xdut.tapa0)=$&half fall=2 td=$&t_start
      meas tran a_end when v(xdut.tapa0)=$&half fall=LAST td=$&t_start
      meas tran b_first when v(xdut.tapb0)=$&half fall=1 td=$&t_start
      meas tran b_second when v(xdut.tapb0)=$&half fall=2 td=$&t_start
      meas tran b_end when v(xdut.tapb0)=$&half fall=LAST td=$&t_start
      if a_first > 0 and a_second > a_first and b_first > 0 and b_second > b_first
        let periods_a = (a_end - a_first)/(a_second - a_first)
        let periods_b = (b_end - b_first)/(b_second - b_first)
        if periods_a > 9.5 and periods_b > 9.5
          let a_last = -1
          let b_last = -1
          meas tran a_last when v(xdut.tapa0)=$&half fall=11 td=$&t_start
          meas tran b_last when v(xdut.tapb0)=$&half fall=11 td=$&t_start
          if a_last > 0 and b_last > 0
            set measured = 1
            let f_a = 10/(a_last - a_first)
            let f_b = 10/(b_last - b_first)
            let code = 14*(f_b - f_a)*tclk_cs
            let f_a_mhz = f_a*1e-6
            let f_b_mhz = f_b*1e-6
            echo "level $level vdda $&supply vdiff $&vd f_a_mhz $&f_a_mhz f_b_mhz $&f_b_mhz code $&code"
            set code_level = "$&code"
          end
        else
          let period = a_second - a_first
          if b_second - b_first > period
            let period = b_second - b_first
          end
          let window = t_start + 12*period
          set window = "$&window"
        end
      end
      destroy all
    end
  end
  if $measured = 0
    echo "level $level: fewer than 11 falls of a ring"
    set failed = 1
    set code_level = 0
  end
  if $level = 0
    set code_low = "$code_level"
  end
  if $level = 1
    set code_high = "$code_level"
  end
  if $level = 2
    set code_plus = "$code_level"
  end
  if $level = 3
    set code_minus = "$code_level"
  end
  if $level = 4
    set code_zero = "$code_level"
  end
  if $level = 5
    set code_plus_low = "$code_level"
  end
  if $level = 6
    set code_minus_low = "$code_level"
  end
  if $level = 7
    set code_plus_high = "$code_level"
  end
  if $level = 8
    set code_minus_high = "$code_level"
  end
end
if gain_only_cs > 0
  if $failed = 1
    echo "gain_change_pct = failed"
    quit 1
  end
  let span_low = $code_plus_low - ($code_minus_low)
  let span_high = $code_plus_high - ($code_minus_high)
  let gain_change_pct = 100*(span_high/span_low - 1)
  echo "span_low_codes = $&span_low"
  echo "span_high_codes = $&span_high"
  echo "gain_change_pct = $&gain_change_pct"
  quit 0
end
if offset_only_cs > 0
  if $failed = 1
    echo "offset_codes = failed"
    quit 1
  end
  echo "offset_codes = $code_zero"
  quit 0
end
if abs(vdd_cs - 1.62) < 1e-6
  set code_zero = "$code_low"
  set code_plus_low = "$code_plus"
end
if abs(vdd_cs - 1.98) < 1e-6
  set code_zero = "$code_high"
  set code_plus_high = "$code_plus"
end
if $failed = 1
  echo "span_codes = failed"
  echo "shift_codes = failed"
  echo "shift_pct = failed"
  echo "offset_mv = failed"
  echo "gain_change_pct = failed"
  quit 1
end
let span_codes = $code_plus - ($code_minus)
let shift_codes = $code_high - ($code_low)
let shift_pct = 100*abs(shift_codes)/span_codes
let offset_mv = 500*$code_zero/span_codes
echo "span_codes = $&span_codes"
echo "shift_codes = $&shift_codes"
echo "shift_pct = $&shift_pct"
echo "offset_mv = $&offset_mv"

* differential gain over the upper half of the range at each supply end
let gain_low = $code_plus_low - ($code_low)
let gain_high = $code_plus_high - ($code_high)
let gain_change_pct = 100*(gain_high/gain_low - 1)
echo "gain_low_codes = $&gain_low"
echo "gain_high_codes = $&gain_high"
echo "gain_change_pct = $&gain_change_pct"
.endc
