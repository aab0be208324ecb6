Islark overdrive: one input at 0.6 V, then released
* ----------------------------------------------------------------------------
* overdrive.sp -- code range under overload and recovery after release
* ----------------------------------------------------------------------------

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* vinp sits at 0.6 V until just after edge 14, then returns to the common
* mode. Codes 4 to 13 are taken in overload and 15 to 26 after release.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param trel   = {14.6*tclk}
.csparam tclk_cs = {tclk}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      pwl(0 0.6 {trel} 0.6 {trel+1n} 0.3)
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc
.include islark_datapath.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Recovery counts the clocks after release until every later code lies
* within 3 of the mean of the last six.
.control
set num_threads=1
save code valid vdiff
tran 1n 10.7u
let peak_codes = -1000
let low_codes = 1000
let settled = 0
let clock = 4
while clock < 27
  let t = (clock + 0.9)*tclk_cs
  meas tran c find v(code) at=$&t
  let c = floor(c + 0.5)
  echo "clock $&clock code $&c"
  if clock < 14
    let peak_codes = max(peak_codes, c)
    let low_codes = min(low_codes, c)
  end
  if clock > 20
    let settled = settled + c/6
  end
  let clock = clock + 1
end
let recover_clocks = 0
let clock = 15
while clock < 27
  let t = (clock + 0.9)*tclk_cs
  meas tran c find v(code) at=$&t
  if abs(floor(c + 0.5) - settled) > 3
    let recover_clocks = clock - 14
  end
  let clock = clock + 1
end
echo "peak_codes = $&peak_codes"
echo "low_codes = $&low_codes"
echo "recover_clocks = $&recover_clocks"
.endc

.end
