Islark start-up: both rings oscillating after en
* ----------------------------------------------------------------------------
* startup.sp -- t_osc at zero input and at +250 mV
* ----------------------------------------------------------------------------

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 200n
.param vdiff  = 0
.csparam ten_cs  = {ten}
.csparam half_cs = {vdd/2}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      {0.3+vdiff/2}
Vinn   vinn_s 0      {0.3-vdiff/2}
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
set worst = 0
foreach vdiff 0 0.25
  let vp = 0.3 + $vdiff/2
  let vn = 0.3 - $vdiff/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  save xdut.tapa0 xdut.tapb0 en
  tran 1n 1.4u
  meas tran t_en when v(en)=half_cs rise=1
  foreach tap xdut.tapa0 xdut.tapb0
    * settled period from the last fall of the run
    meas tran f4 when v($tap)=half_cs fall=4
    meas tran f6 when v($tap)=half_cs fall=6
    meas tran f_last when v($tap)=half_cs fall=LAST
    let t_look = f_last - 0.75*(f6 - f4)
    meas tran f_prev when v($tap)=half_cs fall=1 td=$&t_look
    let settled = f_last - f_prev
    let k = 1
    let done = 0
    while done = 0
      meas tran fa when v($tap)=half_cs fall=$&k
      let k1 = k + 1
      meas tran fb when v($tap)=half_cs fall=$&k1
      if abs(fb - fa - settled) < 0.1*settled
        let done = 1
        let t_osc = fb - t_en
      end
      let k = k + 1
      * no period near the settled one before fall 4 counts as 1 s
      if k > 3
        let done = 1
        let t_osc = 1
      end
    end
    echo "ring $tap vdiff $vdiff settled_s $&settled t_osc_s $&t_osc"
    if t_osc > $worst
      set worst = "$&t_osc"
    end
  end
  destroy all
end
let t_osc_ns = $worst*1e9
echo "t_osc_ns = $&t_osc_ns"
.endc

.end
