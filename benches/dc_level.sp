Islark dc level: whole circuit at one DC input
* ----------------------------------------------------------------------------
* dc_level.sp -- clocks of code at one DC input, one job of dc
* ----------------------------------------------------------------------------

* islark.levels runs this deck once for each level, side by side, and adds
* the sign-off header, the cell netlist, the analog top, the shared drive and
* datapath files, and the level's own vdiff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* Clock k rises at (k + 0.5) tclk; codes 4 to 3 + clocks are taken, each
* at (k + 0.9) tclk, and the run stops 2 ns after the last.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param vdiff  = 0.25
.param clocks = 40
.csparam tclk_cs = {tclk}
.csparam last_cs = {4+clocks}
.csparam stop_cs = {(3.9+clocks)*tclk+2n}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      {0.3+vdiff/2}
Vinn   vinn_s 0      {0.3-vdiff/2}
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save code valid vdiff
tran 1n $&stop_cs
echo "# islark code record" > codes.txt
echo "# clock time_s vdiff_v valid code" >> codes.txt
let clock = 4
while clock < last_cs
  let t = (clock + 0.9)*tclk_cs
  meas tran c find v(code) at=$&t
  meas tran ok find v(valid) at=$&t
  meas tran vd find v(vdiff) at=$&t
  let c = floor(c + 0.5)
  let ok = floor(ok + 0.5)
  echo "$&clock $&t $&vd $&ok $&c" >> codes.txt
  echo "clock $&clock vdiff_v $&vd code $&c"
  let clock = clock + 1
end
rusage all
.endc

.end
