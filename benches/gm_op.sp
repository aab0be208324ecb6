Islark transconductor operating points: M1's saturation margin and gm R_deg
* ----------------------------------------------------------------------------
* gm_op.sp -- side A's M1 at the ends and centre of the input range
* ----------------------------------------------------------------------------

* Operating points of the analog top with en low, at each input level and
* at 1.62, 1.8 and 1.98 V, at the corner's process and temperature. M1 must
* stay saturated at the low end of the input range, where its drain sits
* closest to its source, and its gm times R_deg at the common mode sets how
* far the degeneration linearises the transconductor.

.include ../cells/islark.spice

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

.param tclk = 390.625n
Vinp   vinp_s 0      0.3
Vinn   vinn_s 0      0.3
Venu   en_u   0      0

.include islark_drive.inc

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
let margin_min = 10
let gmr_min = 100
let gmr_max = 0
foreach sup 1.62 1.8 1.98
  foreach vi 0.175 0.3 0.425
    alter vdda dc = $sup
    alter vhost dc = $sup
    alter vinp dc = $vi
    alter vinn dc = $vi
    op
    let vsd = abs(@m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[vds])
    let vdsat = abs(@m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let id = abs(@m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
    let gm1 = @m.xdut.xcore.xgma.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
    let vr = v(xdut.xcore.xgma.vdd_sw) - v(xdut.xcore.xgma.src)
    let margin = vsd - vdsat
    let gmr = gm1*vr/id
    let id_ua = id*1e6
    echo "op vdda $sup vin $vi vctl_n $&v(xdut.xcore.vctl_na) id_ua $&id_ua vr $&vr margin $&margin gm_rdeg $&gmr"
    if $vi = 0.175
      if margin < margin_min
        let margin_min = margin
      end
    end
    if $vi = 0.3
      if gmr < gmr_min
        let gmr_min = gmr
      end
      if gmr > gmr_max
        let gmr_max = gmr
      end
    end
  end
end
echo "m1_margin_v = $&margin_min"
echo "gm_rdeg_min = $&gmr_min"
echo "gm_rdeg_max = $&gmr_max"
.endc

.end
