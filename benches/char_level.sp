Islark characterisation level: both ring periods at one DC input
* ----------------------------------------------------------------------------
* char_level.sp -- tap 0 of both rings at one DC input
* ----------------------------------------------------------------------------

* islark.characterise runs this deck once for each level, side by side, on
* the analog top with every load of the whole circuit but the datapath, and
* adds the sign-off header, the cell netlist, the top, the drive file and the
* level's own vdiff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 50n
.param vdiff  = 0
.param tight  = 0
.param tstop  = 460n
.csparam tight_cs = {tight}
.csparam tstop_cs = {tstop}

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

* Default tolerances pull two rings of nearly equal frequency together in the
* solver, so the zero-input level runs at a tenth of the default reltol.
if tight_cs > 0
  option reltol=1e-4
end
save xdut.tapa0 xdut.tapb0
tran 0.1n $&tstop_cs
wrdata taps.txt v(xdut.tapa0) v(xdut.tapb0)
rusage all
.endc

.end
