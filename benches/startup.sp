Islark start-up: bias from a supply ramp and from pd, then both rings after en
* ----------------------------------------------------------------------------
* startup.sp -- bias settling and t_osc from power-up
* ----------------------------------------------------------------------------

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk    = 390.625n
.param tramp   = 1u
.param ten     = 2.5u
.param tpd     = 100n
.param tenpd   = 1.6u
.param tpost   = 1u
.csparam vdd_cs   = {vdd}
.csparam tclk_cs  = {tclk}
.csparam tramp_cs = {tramp}
.csparam ten_cs   = {ten}
.csparam tpd_cs   = {tpd}
.csparam tenpd_cs = {tenpd}
.csparam tpost_cs = {tpost}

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

* The ramp cases turn Vdda into a PWL from 0 V and skip the operating point
* (uic), so every node starts discharged. The pd case starts from the
* power-down operating point with the supply up. The reference sink runs
* from its own host supply in both, so iref is present from the start.
* Vdda is altered here and not in the shared drive file, because other
* benches move the supply through its dc value.
.control
set num_threads=1
let supply = vdd_cs
let half = supply/2
set worst_osc = 0
set worst_ramp = 0
set worst_pd = 0

* cases: 0 ramp at zero input, 1 ramp at +250 mV, 2 pd release at +250 mV
foreach case 0 1 2

  * case set-up
  let vd = 0.25
  if $case = 0
    let vd = 0
  end
  let vp = 0.3 + vd/2
  let vn = 0.3 - vd/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  if $case = 2
    let t_enable = tenpd_cs
    let t_pd = tpd_cs
    let t_pd1 = tpd_cs + 1n
    alter vdda pwl = [ 0 $&supply 1 $&supply ]
    alter vpdu pwl = [ 0 1 $&t_pd 1 $&t_pd1 0 ]
  else
    let t_enable = ten_cs
    alter vdda pwl = [ 0 0 $&tramp_cs $&supply ]
    alter vpdu pwl = [ 0 0 1 0 ]
  end
  let t_enable1 = t_enable + 1n
  alter venu pwl = [ 0 0 $&t_enable 0 $&t_enable1 1 ]
  let t_stop = t_enable + tpost_cs

  save xdut.tapa0 xdut.tapb0 xdut.vbp xdut.vbpc en pd
  if $case = 2
    tran 1n $&t_stop
  else
    tran 1n $&t_stop uic
  end

  * start and enable instants
  let t_start = 0
  if $case = 2
    meas tran t_start when v(pd)=$&half fall=1
  end
  meas tran t_en when v(en)=$&half rise=1

  * final bias values, averaged over the last clock with both rings running
  let t_avg = t_stop - tclk_cs
  meas tran vbp_final avg v(xdut.vbp) from=$&t_avg to=$&t_stop
  meas tran vbpc_final avg v(xdut.vbpc) from=$&t_avg to=$&t_stop
  * Both count as out of band until 1 ns after the start, so each has a last
  * crossing even where a node starts within 1 % (vbpc under pd, for one).
  let t_mark = t_start + 1n
  let dev_vbp = abs(v(xdut.vbp)/vbp_final - 1) + (time lt t_mark)
  let dev_vbpc = abs(v(xdut.vbpc)/vbpc_final - 1) + (time lt t_mark)
  meas tran t_vbp when dev_vbp=0.01 cross=LAST
  meas tran t_vbpc when dev_vbpc=0.01 cross=LAST
  let t_bias = t_vbp
  if t_vbpc > t_bias
    let t_bias = t_vbpc
  end
  let settle = t_bias - t_start
  echo "case $case vbp_final_v $&vbp_final vbpc_final_v $&vbpc_final bias_settle_s $&settle"
  if $case = 2
    if settle > $worst_pd
      set worst_pd = "$&settle"
    end
  else
    if settle > $worst_ramp
      set worst_ramp = "$&settle"
    end
  end

  * A start-up ends once both rings run at their settled period and the
  * bias is settled, so a bias still moving after en lengthens t_osc.
  let t_done = t_bias
  foreach tap xdut.tapa0 xdut.tapb0

    * settled period from the last fall of the run
    meas tran f4 when v($tap)=$&half fall=4 td=$&t_en
    meas tran f6 when v($tap)=$&half fall=6 td=$&t_en
    meas tran f_last when v($tap)=$&half fall=LAST
    let t_look = f_last - 0.75*(f6 - f4)
    meas tran f_prev when v($tap)=$&half fall=1 td=$&t_look
    let settled = f_last - f_prev

    * first full period within 10 % of it, among the first three after en,
    * or 1 s where there is none
    let k = 1
    let t_ring = 1
    while k < 4
      let fa = -1
      let fb = -1
      meas tran fa when v($tap)=$&half fall=$&k td=$&t_en
      let k1 = k + 1
      meas tran fb when v($tap)=$&half fall=$&k1 td=$&t_en
      if fa < 0 or fb < 0
        let k = 4
      else
        if abs(fb - fa - settled) < 0.1*settled
          let t_ring = fb
          let k = 4
        end
      end
      let k = k + 1
    end
    let t_ring_ns = (t_ring - t_en)*1e9
    echo "ring $tap case $case settled_s $&settled t_ring_ns $&t_ring_ns"
    if t_ring > t_done
      let t_done = t_ring
    end
  end

  let t_osc = t_done - t_en
  echo "case $case t_osc_s $&t_osc"
  if t_osc > $worst_osc
    set worst_osc = "$&t_osc"
  end
  destroy all
end

let bias_settle_ns = $worst_ramp*1e9
let bias_settle_pd_ns = $worst_pd*1e9
let t_osc_ns = $worst_osc*1e9
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_settle_pd_ns = $&bias_settle_pd_ns"
echo "t_osc_ns = $&t_osc_ns"
.endc

.end
