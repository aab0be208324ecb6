* ----------------------------------------------------------------------------
* gm.spice -- degenerated PMOS transconductor with ring mirror
* ----------------------------------------------------------------------------

.subckt gm vdda vssa vin vbp vbpc pd vctl_n vctl_p

* power-down switch, Ron near 1 kOhm against R_deg
* In series above R_deg, so pd high leaves M1 no path to vdda.
XMsw   vdd_sw pd     vdda   vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

* degeneration, 21 kOhm, V_R near 0.33 V at 15.5 uA and tt
* Its length sets the ring current, short enough that with the drawn tap
* wiring the slow ring at ss_cold and +250 mV still starts within 100 ns.
XRdeg  vdd_sw src    vdda   sky130_fd_pr__res_high_po   w=0.69 l=46

* input device, lvt, narrow so that its overdrive exceeds its saturation
* voltage by enough to keep it saturated at ff_hot and low vin: at 10/4 it
* entered triode there and bent the ring current (SNDR curvature note).
* Own n-well tied to the source, so the 0.18 to 0.6 V input range sees no body effect.
XM1    vctl_n vin    src    src    sky130_fd_pr__pfet_01v8_lvt w=5    l=4    ad=1.45  as=1.45  pd=10.58  ps=10.58

* centre leg, two bias units for 2 uA
XMc1   cen1   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMc2   cen2   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcc1  vctl_n vbpc   cen1   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcc2  vctl_n vbpc   cen2   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS diode, lvt, with its short degeneration holds vctl_n near 0.62 V at tt
* and 0.64 V at ff_hot, low enough that M1 stays saturated at the low end of vin.
* Its flicker noise reaches the input amplified by gm_n (R_deg + 1/gm1), so
* the mirror gets 1300 um2 and source degeneration.
XMn0   vctl_n vctl_n sn0    vssa   sky130_fd_pr__nfet_01v8_lvt w=80   l=16   ad=23.2  as=23.2  pd=160.58 ps=160.58
XRs0   sn0    vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=3

* pd clamp
XMpdn  vctl_n pd     vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* copy leg, half the diode with two degeneration units for 9 uA
XMn1   vctl_p vctl_n sn1    vssa   sky130_fd_pr__nfet_01v8_lvt w=40   l=16   ad=11.6  as=11.6  pd=80.58  ps=80.58
XRs1a  sn1    sn1b   vssa   sky130_fd_pr__res_high_po   w=0.69 l=3
XRs1b  sn1b   vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=3

* PMOS diode, ring PMOS starving devices are 9/4 of it
XMp0   vctl_p vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=16   l=8    ad=4.64  as=4.64  pd=32.58  ps=32.58

.ends gm
