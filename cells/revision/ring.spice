* ----------------------------------------------------------------------------
* ring.spice -- revised 7-stage current-starved ring with NAND enable
* (core revision candidate, not drawn)
* ----------------------------------------------------------------------------

* starving pair of one stage, also the gm_noise probe's load
.subckt ring_starve vdda vssa vctl_n vctl_p top bot

* PMOS 2.3/0.8, narrowed from 3.4 so that its smaller drain charge and
* current bring the taps' rise near their fall (SAFF events evenly spaced)
XMps   top    vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=2.3  l=0.8  ad=0.667 as=0.667 pd=5.18   ps=5.18
* NMOS 5.7/0.8, 1.4 times the diode's W/L, widened from 3.8 to hold the
* centre count with the lower transconductor current; its flicker is most
* of the ring's phase noise, so its degeneration carries the diode's I R drop
XMns   bot    vctl_n sn     vssa   sky130_fd_pr__nfet_01v8_lvt w=5.7  l=0.8  ad=1.653 as=1.653 pd=11.98  ps=11.98
XRsn   sn     vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=8.4

.ends ring_starve

* starved inverter, one ring stage
.subckt ring_stage vdda vssa vctl_n vctl_p in out

Xs     vdda   vssa   vctl_n vctl_p top    bot    ring_starve

* switches, strong against the starving pair, gates set the tap load
XMp    out    in     top    vdda   sky130_fd_pr__pfet_01v8     w=3    l=0.35 ad=0.87  as=0.87  pd=6.58   ps=6.58
XMn    out    in     bot    vssa   sky130_fd_pr__nfet_01v8     w=1.5  l=0.35 ad=0.435 as=0.435 pd=3.58   ps=3.58

.ends ring_stage

* starved NAND, stage 0
.subckt ring_nand vdda vssa vctl_n vctl_p in en out

Xs     vdda   vssa   vctl_n vctl_p top    bot    ring_starve

* ring input devices match the inverter switches
XMp    out    in     top    vdda   sky130_fd_pr__pfet_01v8     w=3    l=0.35 ad=0.87  as=0.87  pd=6.58   ps=6.58
XMn    out    in     mid    vssa   sky130_fd_pr__nfet_01v8     w=1.5  l=0.35 ad=0.435 as=0.435 pd=3.58   ps=3.58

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
