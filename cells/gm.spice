* ----------------------------------------------------------------------------
* gm.spice -- degenerated PMOS transconductor with ring mirror
* ----------------------------------------------------------------------------

.subckt gm vdda vssa vin vbp vbpc pd vctl_n vctl_p

* power-down switch, Ron near 1 kOhm against R_deg
* In series above R_deg, so pd high leaves M1 no path to vdda.
XMsw   vdd_sw pd     vdda   vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

* degeneration, 48 kOhm for V_R near 0.78 V at 16 uA
XRdeg  vdd_sw src    vdda   sky130_fd_pr__res_high_po   w=0.69 l=102

* input device, lvt for Vsg near 0.71 V, 40 um2 for flicker
* Own n-well tied to the source, so the 0.18 to 0.6 V input range sees no body effect.
XM1    vctl_n vin    src    src    sky130_fd_pr__pfet_01v8_lvt w=20   l=2    ad=5.8   as=5.8   pd=40.58  ps=40.58

* centre leg, two bias units for 2 uA
XMc1   cen1   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMc2   cen2   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcc1  vctl_n vbpc   cen1   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcc2  vctl_n vbpc   cen2   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS diode, lvt keeps vctl_n near 0.6 V under M1 source at low vin
XMn0   vctl_n vctl_n vssa   vssa   sky130_fd_pr__nfet_01v8_lvt w=20   l=4    ad=5.8   as=5.8   pd=40.58  ps=40.58

* pd clamp
XMpdn  vctl_n pd     vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* copy leg, 9/20 of the diode for 8 uA
XMn1   vctl_p vctl_n vssa   vssa   sky130_fd_pr__nfet_01v8_lvt w=9    l=4    ad=2.61  as=2.61  pd=18.58  ps=18.58

* PMOS diode, ring PMOS starving devices are 9/4 of it
XMp0   vctl_p vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58

.ends gm
