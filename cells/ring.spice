* ----------------------------------------------------------------------------
* ring.spice -- 7-stage current-starved ring with NAND enable
* ----------------------------------------------------------------------------

* starving pair of one stage, also the gm_noise probe's load
.subckt ring_starve vdda vssa vctl_n vctl_p top bot

* PMOS 1.9/1.2: its W/L sets the taps' rise against their fall, whose
* window of 0.8 to 1.25 (slow ring at ss_cold to fast ring at tt) leaves
* about 1 % for the level: at 1.75/1.1 the slow ring fell to 0.80 and the
* phase-step bound at ss_cold reached 2.50 codes. Long for the gate area
* that sets its share of the ring's flicker
XMps   top    vctl_p vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=1.9  l=1.2  ad=0.551  as=0.551  pd=4.38   ps=4.38
* NMOS 4.5/1.3: W/L to hold the span at ss_cold with the supply current
* under 90 uA at tt, and 1.3 um long because its flicker is most of the
* ring's phase noise, which its degeneration lowers by 1 + gm R_s. At
* 1.4 um and the same W/L the rise over fall rose 6 % and passed 1.25 at tt
XMns   bot    vctl_n sn     vssa   sky130_fd_pr__nfet_01v8_lvt w=4.5  l=1.3  ad=1.305 as=1.305 pd=9.58   ps=9.58
* degeneration 14.5 um, 1.2 times the NMOS diode's 12 um at 0.69 times its
* W/L, so nearer the diode's own ratio (17.3 um): the rise over fall spread
* 1.58 times over both rings and corners at 10.4 um, 1.51 at 14 and 1.46 at
* 17.3, and the flicker falls with it. At 17.3 um the fall slowed until the
* phase-step bound at ss_cold passed 2.5 codes, and the span falls with
* each step
XRsn   sn     vssa   vssa   sky130_fd_pr__res_high_po   w=0.69 l=14.5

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
