Islark centre count at tt: ring A's transitions per clock at zero input
* ----------------------------------------------------------------------------
* centre_count.sp -- the ring's input of the span equation, from the analog
* top with the drawn core as extracted, since the drawn wiring loads the
* ring stages (the dc bench's core)
* ----------------------------------------------------------------------------

.lib PDK_LIB tt
.temp 27
.param vdd  = 1.8
.param vddd = 1.8

* the analog top, its core from the extraction (written by the test)
.include ISLARK
.include PDK_CELLS

.param tclk = 390.625n
.param ten  = 50n
Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include ROOT/benches/islark_drive.inc

.control
set num_threads=1
save xdut.tapa0
tran 1n 1.2u
meas tran f_first when v(xdut.tapa0)=0.9 fall=5
meas tran f_last when v(xdut.tapa0)=0.9 fall=35
let centre_count = 14*(30/(f_last - f_first))/2.56e6
echo "centre_count = $&centre_count"
.endc
.end
