Islark supply current: converting, and in power-down
* ----------------------------------------------------------------------------
* idd.sp -- analog supply current from a transient
* ----------------------------------------------------------------------------

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param tclk   = 390.625n
.param ten    = 100n
.csparam ten_cs   = {ten}
.csparam tclk_cs  = {tclk}
.csparam vdd_cs   = {vdd}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      pwl(0 0 {ten} 0 {ten+1n} 1)

.include islark_drive.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* Both figures come from transients: a failed operating point turns into a
* transient one and can leave the SAFF latches between states.
.control
set num_threads=1
save i(vdda) en
let t_from = ten_cs + 2*tclk_cs
let t_to   = ten_cs + 4*tclk_cs
tran 1n $&t_to
meas tran i_run avg i(vdda) from=$&t_from to=$&t_to
let vdda_ua = -i_run*1e6
echo "vdda_ua = $&vdda_ua"

alter vpdu dc = 1
alter venu pwl = [ 0 0 1 0 ]
tran 1n 1u
meas tran i_pd avg i(vdda) from=600n to=1u
let pd_na = -i_pd*1e9
echo "pd_na = $&pd_na"
.endc

.end
