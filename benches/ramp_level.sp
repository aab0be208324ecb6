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

* The input ramps from v0 at clock 2 to v1 at clock 37, 8.3 mV a clock for a
* part of 0.29 V, and codes 4 to 35 are taken, with no flat part.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param v0     = -0.27
.param v1     = 0.02
.param t0     = {2*tclk}
.param t1     = {37*tclk}
.csparam tclk_cs = {tclk}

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
tran 1n 14.2u
echo "# islark code record" > codes.txt
echo "# clock time_s vdiff_v valid code" >> codes.txt
let clock = 4
while clock < 36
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
