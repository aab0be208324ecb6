Islark supply level: ring frequency difference at one supply and input, no datapath
* ----------------------------------------------------------------------------
* supply_level.sp -- one level of the supply bench, one ngspice job
* ----------------------------------------------------------------------------

* islark.supply runs this deck once for each level and sample, side by side,
* and adds the sign-off header, the cell netlist, the analog top, the shared
* drive file and the level's own number, supply, input and tolerance.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 50n
.param level  = 0
.param supply = 1.8
.param vd     = 0
.param loose  = 0
.csparam ten_cs    = {ten}
.csparam tclk_cs   = {tclk}
.csparam level_cs  = {level}
.csparam supply_cs = {supply}
.csparam vd_cs     = {vd}
.csparam loose_cs  = {loose}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* The level counts 10 ring periods of tap 0 after half a clock of settling,
* and turns the frequency difference into transitions per clock, which is
* the code that the datapath would give.
.control
set num_threads=1
set numdgt=10
* Default tolerances pull two nearly equal rings onto one frequency in the
* solver, so a level takes a tenth of the default reltol. A loose level
* takes the default reltol with trtol 2, which the whole-circuit levels get
* through xtrtol; this deck has no XSPICE element, so trtol is set itself.
* The sign-off runs no level loose: at the full-scale levels the loose
* setting moved codes by up to 0.39 codes against 0.05 allowed (solver
* note, section 6), so it stays a trial option.
if loose_cs > 0
  option reltol=1e-3
  option trtol=2
else
  option reltol=1e-4
end
let supply = supply_cs
let vd = vd_cs
let level = level_cs
let vp = 0.3 + vd/2
let vn = 0.3 - vd/2
alter vdda dc = $&supply
alter vhost dc = $&supply
alter vinp dc = $&vp
alter vinn dc = $&vn

* The run is extended once where either ring has not made 11 falls, as the
* slowest levels at ss_cold need. Fall 11 is only measured once the last
* fall shows that it exists, so no measure fails. A failed meas keeps the
* value it had, so each starts at -1.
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
          echo "level $&level vdda $&supply vdiff $&vd f_a_mhz $&f_a_mhz f_b_mhz $&f_b_mhz code $&code"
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
  echo "level $&level: fewer than 11 falls of a ring"
  quit 1
end
.endc

.end
