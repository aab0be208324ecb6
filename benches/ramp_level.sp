Islark ramp level: whole circuit through one part of a full-scale ramp
* ----------------------------------------------------------------------------
* ramp_level.sp -- codes through a ramp from v0 to v1, one level of ramp
* ----------------------------------------------------------------------------

* islark.levels runs this deck once for each part of the ramp, side by side,
* and adds the sign-off header, the cell netlist, the analog top, the shared
* drive and datapath files, and the part's own v0 and v1.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* The input ramps from v0 at clock 2 to v1 at clock codes + 5, and codes 4
* to codes + 3 are taken, with no flat part, each at (k + 0.9) tclk; the run
* stops 2 ns after the last. Each part of the sign-off ramp spans 0.1575 V
* over 19 clocks, 8.3 mV a clock, as the earlier parts of 0.29 V over 35.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param v0     = -0.27
.param v1     = -0.1125
.param codes  = 16
.param t0     = {2*tclk}
.param t1     = {(codes+5)*tclk}
.csparam tclk_cs = {tclk}
.csparam last_cs = {4+codes}
.csparam stop_cs = {(codes+3.9)*tclk+2n}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      pwl(0 {0.3+v0/2} {t0} {0.3+v0/2} {t1} {0.3+v1/2})
Vinn   vinn_s 0      pwl(0 {0.3-v0/2} {t0} {0.3-v0/2} {t1} {0.3-v1/2})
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
