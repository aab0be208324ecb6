Islark phase steps: the 14 taps of both rings at one DC input
* ----------------------------------------------------------------------------
* phase_steps.sp -- every tap of both rings, for the spacing of SAFF events
* ----------------------------------------------------------------------------

* islark.steps runs this deck once for each level, side by side, on the
* analog top with every load of the whole circuit but the datapath, and adds
* the sign-off header, the cell netlist, the top, the drive file and the
* level's own vdiff.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* Events are taken from 200 ns on, and the 1 us after that holds about 12
* periods of the slowest ring (ss_cold, near 70 transitions a clock).
.param tclk   = 390.625n
.param ten    = 50n
.param vdiff  = 0.25
.param tstop  = 1.2u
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

* Event times are differences of a few per cent of a step, so the run keeps
* a tenth of the default reltol, as the lock and zero-input levels do.
.control
set num_threads=1
option reltol=1e-4
save xdut.tapa0 xdut.tapa1 xdut.tapa2 xdut.tapa3 xdut.tapa4 xdut.tapa5 xdut.tapa6 xdut.tapb0 xdut.tapb1 xdut.tapb2 xdut.tapb3 xdut.tapb4 xdut.tapb5 xdut.tapb6
tran 0.1n $&tstop_cs
wrdata taps.txt v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2) v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4) v(xdut.tapb5) v(xdut.tapb6)
rusage all
.endc

.end
