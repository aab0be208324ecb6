Islark ramp: whole circuit through a full-scale input ramp
* ----------------------------------------------------------------------------
* ramp.sp -- codes against a straight line from -250 mV to +250 mV
* ----------------------------------------------------------------------------

.include ../cells/islark.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* The ramp runs from -270 mV at clock 2 to +270 mV at clock 67, so the codes
* taken from clock 4 to 64 span the full scale with no flat part.
.param tclk   = 390.625n
.param trst   = 100n
.param ten    = 250n
.param t0     = {2*tclk}
.param t1     = {67*tclk}
.csparam tclk_cs = {tclk}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      pwl(0 0.165 {t0} 0.165 {t1} 0.435)
Vinn   vinn_s 0      pwl(0 0.435 {t0} 0.435 {t1} 0.165)
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc
.include islark_datapath.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save code valid vdiff
tran 1n 25.8u
echo "# islark code record" > codes.txt
echo "# clock time_s vdiff_v valid code" >> codes.txt
let clock = 4
while clock < 65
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
