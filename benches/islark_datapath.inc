* ----------------------------------------------------------------------------
* islark_datapath.inc -- conversion datapath in d_cosim, code probe
* ----------------------------------------------------------------------------

* XSPICE elements make ngspice cut trtol from 7 to 1, which takes 1.6 times
* the run time of trtol 2. A pair of rings 8 mV apart gave 6 % less frequency
* difference at 2 than at 1, and 21 % less at 3, so 2 is set.
.option xtrtol=2

* KLU took 22 % less CPU than the default solver on a dc level at tt, with
* 40-clock means 0.025 code apart (solver note, section 3).
.option klu

* reset, held low across the first rising clk edge
Vrst   rst_n  0      pwl(0 0 {trst} 0 {trst+1n} {vddd})

* bridges into the datapath
adp_in [clk_dp rst_n en clk_a clk_b qa0 qa1 qa2 qa3 qa4 qa5 qa6 qb0 qb1 qb2 qb3 qb4 qb5 qb6]
+      [d_clk d_rst_n d_en d_clk_a d_clk_b d_qa0 d_qa1 d_qa2 d_qa3 d_qa4 d_qa5 d_qa6
+       d_qb0 d_qb1 d_qb2 d_qb3 d_qb4 d_qb5 d_qb6] dp_in
.model dp_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* datapath, vectors listed from the most significant bit down
adp    [d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0 d_qa6 d_qa5 d_qa4 d_qa3 d_qa2 d_qa1 d_qa0
+       d_clk_b d_clk_a d_en d_rst_n d_clk]
+      [d_code_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] dp_logic
.model dp_logic d_cosim simulation="$ROOT/build/cosim/islark_dp_cosim.so" delay=10p

adp_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_code_valid]
+       [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid] dp_out
.model dp_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

* signed code as one voltage, one volt per code
Bcode  code   0      v = u(v(code0)-vddd/2) + 2*u(v(code1)-vddd/2) + 4*u(v(code2)-vddd/2)
+                      + 8*u(v(code3)-vddd/2) + 16*u(v(code4)-vddd/2) + 32*u(v(code5)-vddd/2)
+                      + 64*u(v(code6)-vddd/2) + 128*u(v(code7)-vddd/2) + 256*u(v(code8)-vddd/2)
+                      - 512*u(v(code9)-vddd/2)
Bvalid valid  0      v = u(v(code_valid)-vddd/2)
Bvdiff vdiff  0      v = v(vinp) - v(vinn)
