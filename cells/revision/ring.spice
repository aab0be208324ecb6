* ----------------------------------------------------------------------------
* ring.spice -- revised 7-stage current-starved ring with NAND enable
* (core revision candidate, not drawn)
* ----------------------------------------------------------------------------

* starving pair of one stage, also the gm_noise probe's load
.subckt ring_starve vdda vssa vctl_n vctl_p top bot

* PMOS 1.85/1.1, narrowed from 3.4/0.8 so that its current brings the
* taps' rise near their fall (SAFF events evenly spaced), and long for the
* gate area that sets its share of the ring's flicker
XMps   top    vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=1.85 l=1.1  ad=0.5365 as=0.5365 pd=4.28   ps=4.28
* NMOS 4.5/1.3: W/L to hold the span at ss_cold with the supply current
* under 90 uA at tt, and 1.3 um long because its flicker is most of the
* ring's phase noise, which its degeneration lowers by 1 + gm R_s
XMns   bot    vctl_n sn     vssa   sky130_fd_pr__nfet_01v8_lvt w=4.5  l=1.3  ad=1.305 as=1.305 pd=9.58   ps=9.58
XRsn   sn     vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=10.4

.ends ring_starve

* starved inverter, one ring stage
.subckt ring_stage vdda vssa vctl_n vctl_p in out

Xs     vdda   vssa   vctl_n vctl_p top    bot    ring_starve

* switches, gates set the tap load. The PMOS at minimum length: at 0.35 um
* it limited the rise where the starving current is high and spread the
* rise over fall from 0.80 at ss_cold to 1.51 at ff_hot. The NMOS at 0.6 um
* slows the fall, which lowers that ratio about alike at every corner, and
* lowers the ring's rate and supply current with it.
XMp    out    in     top    vdda   sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58   ps=6.58
XMn    out    in     bot    vssa   sky130_fd_pr__nfet_01v8     w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58   ps=3.58

.ends ring_stage

* starved NAND, stage 0
.subckt ring_nand vdda vssa vctl_n vctl_p in en out

Xs     vdda   vssa   vctl_n vctl_p top    bot    ring_starve

* ring input devices match the inverter switches
XMp    out    in     top    vdda   sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58   ps=6.58
XMn    out    in     mid    vssa   sky130_fd_pr__nfet_01v8     w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58   ps=3.58

* enable devices, minimum gates and twice the NMOS width for the series stack
XMpe   out    en     top    vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMne   mid    en     bot    vssa   sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58   ps=6.58

.ends ring_nand

.subckt ring vdda vssa vctl_n vctl_p en tap0 tap1 tap2 tap3 tap4 tap5 tap6

X0     vdda   vssa   vctl_n vctl_p tap6   en     tap0   ring_nand
X1     vdda   vssa   vctl_n vctl_p tap0   tap1   ring_stage
X2     vdda   vssa   vctl_n vctl_p tap1   tap2   ring_stage
X3     vdda   vssa   vctl_n vctl_p tap2   tap3   ring_stage
X4     vdda   vssa   vctl_n vctl_p tap3   tap4   ring_stage
X5     vdda   vssa   vctl_n vctl_p tap4   tap5   ring_stage
X6     vdda   vssa   vctl_n vctl_p tap5   tap6   ring_stage

.ends ring
