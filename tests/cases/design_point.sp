Islark design point at tt: transconductor bias at the common mode
* ----------------------------------------------------------------------------
* design_point.sp -- the transconductor's inputs of the span equation, from
* the analog top on its schematics; the extraction adds only capacitance, so
* the operating point is the drawn core's too
* ----------------------------------------------------------------------------

.lib PDK_LIB tt
.temp 27
.param vdd  = 1.8
.param vddd = 1.8

.include ROOT/cells/islark.spice
.include PDK_CELLS

.param tclk = 390.625n
.param ten  = 50n
Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include ROOT/benches/islark_drive.inc

.control
set num_threads=1
op
let v_r = v(xdut.xcore.xgma.vdd_sw) - v(xdut.xcore.xgma.src)
let current = @m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm = @m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let centre = @m.xdut.xcore.xgma.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xgma.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
let centre_share = abs(centre/current)
let current = abs(current)
echo "v_r = $&v_r"
echo "current = $&current"
echo "gm = $&gm"
echo "centre_share = $&centre_share"
.endc
.end
