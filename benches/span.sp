Islark code span: whole circuit at +250 mV and -250 mV DC
* ----------------------------------------------------------------------------
* span.sp -- 40 clocks at each level through the datapath
* ----------------------------------------------------------------------------

.include ../cells/islark.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* Clock k rises at (k + 0.5) tclk. Codes 4 to 43 are taken at +250 mV and
* 48 to 87 at -250 mV; the input steps just after edge 44.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param tstep  = {44.6*tclk}
.csparam tclk_cs = {tclk}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      pwl(0 0.425 {tstep} 0.425 {tstep+1n} 0.175)
Vinn   vinn_s 0      pwl(0 0.175 {tstep} 0.175 {tstep+1n} 0.425)
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc
.include islark_datapath.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save code valid vdiff
tran 1n 34.4u
echo "# islark code record" > codes.txt
echo "# clock time_s vdiff_v valid code" >> codes.txt
let clock = 4
while clock < 88
  if clock = 44
    let clock = 48
  end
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
.endc

.end
