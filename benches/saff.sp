SAFF testbench: clk-to-q, hold, supply current and kickback
* ----------------------------------------------------------------------------
* saff.sp -- StrongARM flip-flop timing, current and kickback
* ----------------------------------------------------------------------------

.include ../cells/saff.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* The 1 mV test points lie either side of an inverter's switching point,
* which stays at least 0.68 V below the supply over the kit's skewed corners,
* so the upper one follows vdd. They characterise the cell: the converter's
* SAFF inputs meet only where two taps cross (SAFF datasheet, section 1).
.param period     = 390.625n
.param start      = 100n
.param tap_period = {period/13.5}
.param tap_edge   = 4n
.param tap_delay  = {tap_period/14}
.param tap_start  = {start-8.5n}
.param cm_low     = 0.6
.param cm_high    = {min(1.1, vdd-0.68)}
.param split      = 0.5m
.param tap_cap    = 40f
.csparam supply     = {vdd}
.csparam period_cs  = {period}
.csparam tap_cap_cs = {tap_cap}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vring   vdda_ring 0 {vdd}
Vstatic vdda_stat 0 {vdd}
Vdig    vddd      0 {vdd}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------

* The buffer drives 14 SAFF clocks and the clock wire in the converter, so
* the pins of the other 11 and the wire are lumped on clk.
Vclk    clk_source 0      pulse(0 {vdd} {start} 1n 1n {period/2-1n} {period})
Rclk    clk_source clk_in 100
Xbuffer clk_in     0      0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
Cclk    clk        0      30f

* ----------------------------------------------------------------------------
* Large input from ring-like taps
* ----------------------------------------------------------------------------

* A clock holds 13.5 tap periods, so the sampled level alternates each clock.
* Every edge lands about 3 ns after the lagging tap settles and 5 ns before
* the next ramp.
Vtapp   tap_source_p 0        pulse(0 {vdd} {tap_start} {tap_edge} {tap_edge} {tap_period/2-tap_edge} {tap_period})
Vtapn   tap_source_n 0        pulse({vdd} 0 {tap_start+tap_delay} {tap_edge} {tap_edge} {tap_period/2-tap_edge} {tap_period})
Rtapp   tap_source_p tap_p    5k
Rtapn   tap_source_n tap_n    5k
Ctapp   tap_p        0        {tap_cap}
Ctapn   tap_n        0        {tap_cap}
Vkickp  tap_p        inp_ring 0
Vkickn  tap_n        inn_ring 0
Xring   vdda_ring    0        clk inp_ring inn_ring q_ring qb_ring saff

* ----------------------------------------------------------------------------
* 1 mV input at the two test points
* ----------------------------------------------------------------------------

* The sign flips 50 ns before each rising edge, while the comparator is reset.
Vlowp   inp_low      0        pulse({cm_low-split}  {cm_low+split}  50n 1n 1n {period-1n} {2*period})
Vlown   inn_low      0        pulse({cm_low+split}  {cm_low-split}  50n 1n 1n {period-1n} {2*period})
Vhighp  inp_high     0        pulse({cm_high-split} {cm_high+split} 50n 1n 1n {period-1n} {2*period})
Vhighn  inn_high     0        pulse({cm_high+split} {cm_high-split} 50n 1n 1n {period-1n} {2*period})
Xlow    vdda_stat    0        clk inp_low  inn_low  q_low  qb_low  saff
Xhigh   vdda_stat    0        clk inp_high inn_high q_high qb_high saff

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

* D pins of kit flip-flops, clock held low so the master latch is open
Xloadr  0 q_ring   0 0 vddd vddd load_r  sky130_fd_sc_hd__dfxtp_1
Xloadrb 0 qb_ring  0 0 vddd vddd load_rb sky130_fd_sc_hd__dfxtp_1
Xloadl  0 q_low    0 0 vddd vddd load_l  sky130_fd_sc_hd__dfxtp_1
Xloadlb 0 qb_low   0 0 vddd vddd load_lb sky130_fd_sc_hd__dfxtp_1
Xloadh  0 q_high   0 0 vddd vddd load_h  sky130_fd_sc_hd__dfxtp_1
Xloadhb 0 qb_high  0 0 vddd vddd load_hb sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Tighten reltol. At the default, the tolerance on a 1.8 V node exceeds the
* 1 mV split, and ngspice turned some of those decisions around at ff_hot.
option reltol=1e-5
save v(clk) v(q_ring) v(qb_ring) v(q_low) v(qb_low) v(q_high) v(qb_high)
+ i(vring) i(vkickp) i(vkickn) i(vlowp) i(vlown) i(vhighp) i(vhighn)
tran 50p 1670n

* A failed meas keeps the value it had, so every target starts at missing
* and failures counts those still holding it.
let missing = 1e30
let half = supply/2
let failures = 0

* clock edges
let edge = vector(4)
let edge_fall = vector(4)
let n = 0
while n < 4
  let count = n + 1
  let found = missing
  meas tran found when v(clk)=$&half rise=$&count
  if found = missing
    let failures = failures + 1
  end
  let edge[n] = found
  let found = missing
  meas tran found when v(clk)=$&half fall=$&count
  if found = missing
    let failures = failures + 1
  end
  let edge_fall[n] = found
  let n = n + 1
end

* clk-to-q, q falls after edges 1 and 3 and rises after edge 2
let clkq = vector(9)
let k = 0
foreach dut ring low high
  let n = 1
  while n < 4
    let begin = edge[n]
    let found = missing
    if n = 2
      meas tran found when v(q_$dut)=$&half rise=1 td=$&begin
    else
      meas tran found when v(q_$dut)=$&half fall=1 td=$&begin
    end
    if found = missing
      let failures = failures + 1
    end
    let clkq[k] = (found - begin)*1e9
    let k = k + 1
    let n = n + 1
  end
end

* hold through precharge
let holds = 1
foreach dut ring low high
  let n = 0
  while n < 4
    let begin = edge_fall[n] + 1n
    let next = n + 1
    if n < 3
      let finish = edge[next] - 0.2n
    else
      let finish = edge_fall[n] + period_cs/2 - 5n
    end
    let low = missing
    let high = missing
    if n = 0 or n = 2
      meas tran low  min v(q_$dut)  from=$&begin to=$&finish
      meas tran high max v(qb_$dut) from=$&begin to=$&finish
    else
      meas tran low  min v(qb_$dut) from=$&begin to=$&finish
      meas tran high max v(q_$dut)  from=$&begin to=$&finish
    end
    if low = missing or high = missing
      let failures = failures + 1
    end
    if low < 0.9*supply or high > 0.1*supply
      let holds = 0
    end
    let n = n + 1
  end
end

* supply current over two clocks, q toggling each clock
let begin = edge[1] - 5n
let finish = begin + 2*period_cs
let current = missing
meas tran current avg i(vring) from=$&begin to=$&finish
if current = missing
  let failures = failures + 1
end

* kickback
* The largest excursion of the charge into a pin, from just before edges 1
* and 2 until the next tap ramp, counts both the pulse and any net charge.
let kick = 0
foreach source vkickp vkickn vlowp vlown vhighp vhighn
  let charge = integ(i($source))
  let n = 1
  while n < 3
    let begin = edge[n] - 0.2n
    let finish = edge[n] + 4n
    let origin = missing
    let top = missing
    let bottom = missing
    meas tran origin find charge at=$&begin
    meas tran top    max  charge from=$&begin to=$&finish
    meas tran bottom min  charge from=$&begin to=$&finish
    if origin = missing or top = missing or bottom = missing
      let failures = failures + 1
    end
    if top - origin > kick
      let kick = top - origin
    end
    if origin - bottom > kick
      let kick = origin - bottom
    end
    let n = n + 1
  end
end

* figures
if failures > 0
  echo "failed measures: $&failures"
  echo "clkq_ns = failed"
  echo "clkq_small_ns = failed"
  echo "hold_ok = failed"
  echo "idd_ua = failed"
  echo "kickback_pct = failed"
else
  let clkq_ns = vecmax(clkq[0,2])
  let clkq_small_ns = vecmax(clkq[3,8])
  let idd_ua = -current*1e6
  let kickback_pct = 100*kick/(tap_cap_cs*supply)
  echo "clkq_ns = $&clkq_ns"
  echo "clkq_small_ns = $&clkq_small_ns"
  echo "hold_ok = $&holds"
  echo "idd_ua = $&idd_ua"
  echo "kickback_pct = $&kickback_pct"
end
.endc

.end
