* ----------------------------------------------------------------------------
* gm.spice -- degenerated PMOS transconductor, level-shifted mirror
* ----------------------------------------------------------------------------

.subckt gm vdda vssa vin vbp vbpc pd vctl_n vctl_p

* power-down switch, Ron near 1 kOhm against R_deg
* In series above R_deg, so pd high leaves M1 no path to vdda.
XMsw   vdd_sw pd     vdda   vdda   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58   ps=8.58

* degeneration, 37 kOhm: V_R near 0.59 V at 15.5 uA and tt, gm R_deg 2.4 or
* more at the common mode at every corner and supply, so that the square
* law of M1 adds little to the cubic term of the side current
XRdeg  vdd_sw src    vdda   sky130_fd_pr__res_high_po   w=0.69 l=80

* input device, lvt, 14/4: wide enough for I/gm near 0.2 V, narrow enough
* that its Vsg, near 0.9 V at tt, holds the current spread over the corners
* within the simulation budget at ff_hot. Own n-well tied to the source.
XM1    xd     vin    src    src    sky130_fd_pr__pfet_01v8_lvt w=14   l=4    ad=4.06  as=4.06  pd=28.58  ps=28.58

* centre leg, two bias units for 2 uA, at 4 times the released area each:
* their flicker reaches the input through R_deg + 1/gm, near 50 kOhm, and
* was a large share of the side's input noise at 2/4; at 16 times (8/16)
* their gate area on vbp slowed the bias past the start-up limit
XMc1   cen1   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMc2   cen2   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMcc1  vctl_n vbpc   cen1   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMcc2  vctl_n vbpc   cen2   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58

* level shift, near 200 kOhm carrying the centre leg's 2 uA from the
* diode's gate to its drain, so M1's drain sits about 0.4 V under vctl_n
* and M1 keeps 0.14 V over its saturation voltage at vin = 0.175 V and
* 1.98 V at ff_hot. Not much larger: the diode's drain must stay above its
* own saturation voltage at ss_cold (at 520 um it did not).
XRls   vctl_n xd     vssa   sky130_fd_pr__res_high_po   w=0.69 l=430

* NMOS diode, lvt, 80/16 for the mirror's flicker, with 5.6 kOhm of
* degeneration (four times the released), so the ring current follows the
* resistor ratio more closely over the corners and the diode's noise
* current falls by 1 + gm R_s
XMn0   xd     vctl_n sn0    vssa   sky130_fd_pr__nfet_01v8_lvt w=80   l=16   ad=23.2  as=23.2  pd=160.58 ps=160.58
XRs0   sn0    vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=12

* pd clamp
XMpdn  vctl_n pd     vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* copy leg, a quarter of the diode with four times its degeneration: it
* only sets vctl_p, so half the released copy current saves about 8 uA
XMn1   vctl_p vctl_n sn1    vssa   sky130_fd_pr__nfet_01v8_lvt w=20   l=16   ad=5.8   as=5.8   pd=40.58  ps=40.58
XRs1a  sn1    sn1b   vssa   sky130_fd_pr__res_high_po   w=0.69 l=24
XRs1b  sn1b   vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=24

* PMOS diode, half the released width with the copy current, so that its
* current density, vctl_p and the starving PMOS current stay near the release's
XMp0   vctl_p vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=8    l=8    ad=2.32  as=2.32  pd=16.58  ps=16.58

.ends gm
