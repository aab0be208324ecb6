* ----------------------------------------------------------------------------
* saff.spice -- StrongARM flip-flop with NAND SR latch
* ----------------------------------------------------------------------------

.subckt saff vdda vssa clk inp inn q qb

* clock inverter
Xclock_n       clkb     clk      vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, four small gates
Xclock_p       clkb     clk      vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset edge is untimed

* PMOS input pair. SAFF k's inputs meet only where taps k and k+1 cross,
* near a quarter and near two thirds of vdda. The LVT PMOS has its most gate
* drive at the lower crossing and its least at the upper one, where a small
* input resolves later (SAFF datasheet, section 4). At ss_cold it carries
* several times the current of the LVT NMOS at 0.6 V of gate drive.
* The sources sit on vdda and the clock switches the drains, so the channel
* under a tap does not form or collapse at each decision. This keeps the
* kickback near 0.3 % of the tap swing, against over 2 % with a tail switch.
Xinput_p       drain_p  inp      vdda     vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest LVT device, least tap charge
Xinput_n       drain_n  inn      vdda     vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest LVT device, least tap charge
Xswitch_p      source_p clkb     drain_p  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the pair's resistance
Xswitch_n      source_n clkb     drain_n  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the pair's resistance

* regenerative latch
Xcross_pmos_p  out_p    out_n    source_p vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT, conducts before source_p rises far
Xcross_pmos_n  out_n    out_p    source_n vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT, conducts before source_n rises far
Xcross_nmos_p  out_p    out_n    vssa     vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT, regenerates from a lower common mode
Xcross_nmos_n  out_n    out_p    vssa     vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LVT, regenerates from a lower common mode
Xdischarge_p   out_p    clkb     vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to reset
Xdischarge_n   out_n    clkb     vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half a period to reset

* output inverters
Xset_n         set_b    out_n    vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on out_n
Xset_p         set_b    out_n    vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on out_n
Xreset_n       reset_b  out_p    vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on out_p
Xreset_p       reset_b  out_p    vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on out_p

* SR latch
* set_b and reset_b drive the bottom of each NMOS stack, so their load is the
* same in either latch state. With the inputs at the top, the state-dependent
* load fed back through the output inverters and turned 1 mV decisions
* around at ff_hot.
Xq_set_p       q        set_b    vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xq_hold_p      q        qb       vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xq_hold_n      q        qb       q_stack  vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xq_set_n       q_stack  set_b    vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xqb_reset_p    qb       reset_b  vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xqb_hold_p     qb       q        vdda     vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xqb_hold_n     qb       q        qb_stack vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load
Xqb_reset_n    qb_stack reset_b  vssa     vssa sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop pin of load

.ends saff
