* ----------------------------------------------------------------------------
* bias.spice -- cascoded PMOS bias from the 1 uA reference
* ----------------------------------------------------------------------------

.subckt bias vdda vssa iref pd vbp vbpc

* pd inverter
XMip   pdb    pd     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMin   pdb    pd     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42

* reference input switch
* The host sink stays on the pin in power-down, so the switch opens rather than fights it.
XMref  vbp    pd     iref   vdda   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* reference diode, cascoded to match the centre legs
XMb1   ref1   vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMb1c  vbp    vbpc   ref1   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58

* NMOS bias for the cascode branch
* No cascode here: the branch must start from vbp alone, or both cascodes can rest off.
XMb2   vbn    vbp    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2    l=4    ad=0.58  as=0.58  pd=4.58   ps=4.58
XMn2   vbn    vbn    vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58   ps=2.58

* cascode gate, quarter-width diode for Vth + 2 Vov
XMn3   vbpc   vbn    vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMb3   vbpc   vbpc   vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    ad=0.145 as=0.145 pd=1.58   ps=1.58

* power-down clamps
XMpu1  vbp    pdb    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMpu2  vbpc   pdb    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMpd3  vbn    pd     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42

.ends bias
