* ----------------------------------------------------------------------------
* islark_drive.inc -- supplies, reference, clock and loads around islark
* ----------------------------------------------------------------------------

* supply and controls
* Logic levels follow vdda through unit sources, so a bench can move the supply alone.
Vdda   vdda   0      {vdd}
Vpdu   pd_u   0      0
Bpd    pd     0      v = v(vdda)*v(pd_u)
Ben    en     0      v = v(vdda)*v(en_u)

* reference sink, 1 uA through a kit mirror so it has a real compliance
* Fed from its own supply, so the host's reference current stays out of Vdda.
Vhost  vhost  0      {vdd}
Iref   vhost  nref   1u
XMr1   nref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2   iref   nref   0      0      sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs through 5 kOhm
Rinp   vinp_s vinp   5k
Rinn   vinn_s vinn   5k

* sample clock through 100 Ohm, 1 ns edges
Vclku  clk_u  0      pulse(0 1 {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Bclk   clk_s  0      v = v(vdda)*v(clk_u)
Rclk   clk_s  clk    100

* device under test
Xdut   vdda 0 vinp vinn iref pd en clk clk_dp clk_a clk_b
+      qa0 qa1 qa2 qa3 qa4 qa5 qa6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 islark

* datapath inputs, a kit flip-flop pin and its wire each
Cldp   clk_dp 0      10f
Clda   clk_a  0      5f
Cldb   clk_b  0      5f
Clqa0  qa0    0      5f
Clqa1  qa1    0      5f
Clqa2  qa2    0      5f
Clqa3  qa3    0      5f
Clqa4  qa4    0      5f
Clqa5  qa5    0      5f
Clqa6  qa6    0      5f
Clqb0  qb0    0      5f
Clqb1  qb1    0      5f
Clqb2  qb2    0      5f
Clqb3  qb3    0      5f
Clqb4  qb4    0      5f
Clqb5  qb5    0      5f
Clqb6  qb6    0      5f
