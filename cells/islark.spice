* ----------------------------------------------------------------------------
* islark.spice -- analog top: core, bias, SAFFs and kit buffers
* ----------------------------------------------------------------------------

.include bias.spice
.include vco_core.spice
.include saff.spice

.subckt islark vdda vssa vinp vinn iref pd en clk clk_dp clk_a clk_b
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6

* bias and core
Xbias  vdda vssa iref pd vbp vbpc bias
Xcore  vdda vssa vinp vinn vbp vbpc pd en
+ tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6
+ tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 vco_core

* sample clock, one buffer for the SAFFs and the datapath
* The datapath clock leaves the same buffer as the SAFF clock to hold their skew far under 2 ns.
Xclkbuf clk vssa vssa vdda vdda clk_s sky130_fd_sc_hd__clkbuf_4
Xclkdp  clk_s vssa vssa vdda vdda clk_dp sky130_fd_sc_hd__clkbuf_1

* ring A sampler, SAFF k compares tap k with tap k+1
Xsaffa0 vdda vssa clk_s tapa0 tapa1 qa0 qa0_b saff
Xsaffa1 vdda vssa clk_s tapa1 tapa2 qa1 qa1_b saff
Xsaffa2 vdda vssa clk_s tapa2 tapa3 qa2 qa2_b saff
Xsaffa3 vdda vssa clk_s tapa3 tapa4 qa3 qa3_b saff
Xsaffa4 vdda vssa clk_s tapa4 tapa5 qa4 qa4_b saff
Xsaffa5 vdda vssa clk_s tapa5 tapa6 qa5 qa5_b saff
Xsaffa6 vdda vssa clk_s tapa6 tapa0 qa6 qa6_b saff

* ring B sampler, SAFF k compares tap k with tap k+1
Xsaffb0 vdda vssa clk_s tapb0 tapb1 qb0 qb0_b saff
Xsaffb1 vdda vssa clk_s tapb1 tapb2 qb1 qb1_b saff
Xsaffb2 vdda vssa clk_s tapb2 tapb3 qb2 qb2_b saff
Xsaffb3 vdda vssa clk_s tapb3 tapb4 qb3 qb3_b saff
Xsaffb4 vdda vssa clk_s tapb4 tapb5 qb4 qb4_b saff
Xsaffb5 vdda vssa clk_s tapb5 tapb6 qb5 qb5_b saff
Xsaffb6 vdda vssa clk_s tapb6 tapb0 qb6 qb6_b saff

* ring A tap buffers
* Every tap carries the same buffer, so tap 0's counter buffer adds no fixed phase pattern.
Xtbufa0 tapa0 vssa vssa vdda vdda clk_a sky130_fd_sc_hd__buf_1
Xtbufa1 tapa1 vssa vssa vdda vdda duma1 sky130_fd_sc_hd__buf_1
Xtbufa2 tapa2 vssa vssa vdda vdda duma2 sky130_fd_sc_hd__buf_1
Xtbufa3 tapa3 vssa vssa vdda vdda duma3 sky130_fd_sc_hd__buf_1
Xtbufa4 tapa4 vssa vssa vdda vdda duma4 sky130_fd_sc_hd__buf_1
Xtbufa5 tapa5 vssa vssa vdda vdda duma5 sky130_fd_sc_hd__buf_1
Xtbufa6 tapa6 vssa vssa vdda vdda duma6 sky130_fd_sc_hd__buf_1

* ring B tap buffers
* Every tap carries the same buffer, so tap 0's counter buffer adds no fixed phase pattern.
Xtbufb0 tapb0 vssa vssa vdda vdda clk_b sky130_fd_sc_hd__buf_1
Xtbufb1 tapb1 vssa vssa vdda vdda dumb1 sky130_fd_sc_hd__buf_1
Xtbufb2 tapb2 vssa vssa vdda vdda dumb2 sky130_fd_sc_hd__buf_1
Xtbufb3 tapb3 vssa vssa vdda vdda dumb3 sky130_fd_sc_hd__buf_1
Xtbufb4 tapb4 vssa vssa vdda vdda dumb4 sky130_fd_sc_hd__buf_1
Xtbufb5 tapb5 vssa vssa vdda vdda dumb5 sky130_fd_sc_hd__buf_1
Xtbufb6 tapb6 vssa vssa vdda vdda dumb6 sky130_fd_sc_hd__buf_1

* estimated wire loads
* Wire capacitance between blocks, estimated from the floorplan, sits here so a drawn block loses only its own.
Cwta0 tapa0 vssa 4f
Cwta1 tapa1 vssa 4f
Cwta2 tapa2 vssa 4f
Cwta3 tapa3 vssa 4f
Cwta4 tapa4 vssa 4f
Cwta5 tapa5 vssa 4f
Cwta6 tapa6 vssa 4f
Cwtb0 tapb0 vssa 4f
Cwtb1 tapb1 vssa 4f
Cwtb2 tapb2 vssa 4f
Cwtb3 tapb3 vssa 4f
Cwtb4 tapb4 vssa 4f
Cwtb5 tapb5 vssa 4f
Cwtb6 tapb6 vssa 4f
Cwbp   vbp   vssa 20f
Cwbpc  vbpc  vssa 20f
Cwclk  clk_s vssa 30f
Cwen   en    vssa 10f
Cwpd   pd    vssa 10f
Cwqa0 qa0 vssa 3f
Cwqa1 qa1 vssa 3f
Cwqa2 qa2 vssa 3f
Cwqa3 qa3 vssa 3f
Cwqa4 qa4 vssa 3f
Cwqa5 qa5 vssa 3f
Cwqa6 qa6 vssa 3f
Cwqb0 qb0 vssa 3f
Cwqb1 qb1 vssa 3f
Cwqb2 qb2 vssa 3f
Cwqb3 qb3 vssa 3f
Cwqb4 qb4 vssa 3f
Cwqb5 qb5 vssa 3f
Cwqb6 qb6 vssa 3f
Cwda1 duma1 vssa 3f
Cwda2 duma2 vssa 3f
Cwda3 duma3 vssa 3f
Cwda4 duma4 vssa 3f
Cwda5 duma5 vssa 3f
Cwda6 duma6 vssa 3f
Cwdb1 dumb1 vssa 3f
Cwdb2 dumb2 vssa 3f
Cwdb3 dumb3 vssa 3f
Cwdb4 dumb4 vssa 3f
Cwdb5 dumb5 vssa 3f
Cwdb6 dumb6 vssa 3f

.ends islark
