Islark datapath in d_cosim with ideal ring stand-ins
* -----------------------------------------------------------------------------
* dp_cosim_smoke.sp -- datapath library run inside ngspice
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

.param vddd     = 1.8
.param tclk     = {1/2.56e6}
.param edge     = 1n
.param rate_a   = 180.37
.param rate_b   = 203.91
.param stage_a  = {tclk/rate_a}
.param stage_b  = {tclk/rate_b}
.param t_en     = 1.5u
.param t_buffer = 150p
.param t_tap    = 50p

* -----------------------------------------------------------------------------
* Force
* -----------------------------------------------------------------------------

vclk   clk_dp 0 pulse(0 {vddd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
vrst   rst_n  0 pulse(0 {vddd} 300n 1n 1n 1 2)
ven    en     0 pulse(0 {vddd} {t_en} 1n 1n 1 2)

* Ring A tap 0 through its buffer, and the SAFF comparisons before sampling
vclka  clk_a 0 pulse({vddd} 0 {t_en+0.5*stage_a+t_buffer} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa0   pa0   0 pulse({vddd} 0 {t_en+1*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa1   pa1   0 pulse(0 {vddd} {t_en+2*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa2   pa2   0 pulse({vddd} 0 {t_en+3*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa3   pa3   0 pulse(0 {vddd} {t_en+4*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa4   pa4   0 pulse({vddd} 0 {t_en+5*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa5   pa5   0 pulse(0 {vddd} {t_en+6*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})
vpa6   pa6   0 pulse({vddd} 0 {t_en+7*stage_a} {t_tap} {t_tap} {7*stage_a-t_tap} {14*stage_a})

* Ring B
vclkb  clk_b 0 pulse({vddd} 0 {t_en+0.5*stage_b+t_buffer} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb0   pb0   0 pulse({vddd} 0 {t_en+1*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb1   pb1   0 pulse(0 {vddd} {t_en+2*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb2   pb2   0 pulse({vddd} 0 {t_en+3*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb3   pb3   0 pulse(0 {vddd} {t_en+4*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb4   pb4   0 pulse({vddd} 0 {t_en+5*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb5   pb5   0 pulse(0 {vddd} {t_en+6*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})
vpb6   pb6   0 pulse({vddd} 0 {t_en+7*stage_b} {t_tap} {t_tap} {7*stage_b-t_tap} {14*stage_b})

* -----------------------------------------------------------------------------
* SAFF stand-ins
* -----------------------------------------------------------------------------

* Each comparison is sampled on the rising clk edge and held for a whole period.
asaff_in [pa0 pa1 pa2 pa3 pa4 pa5 pa6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 clk_dp]
+        [d_pa0 d_pa1 d_pa2 d_pa3 d_pa4 d_pa5 d_pa6 d_pb0 d_pb1 d_pb2 d_pb3 d_pb4 d_pb5 d_pb6 d_saff_clk] saff_in
.model saff_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

afa0 d_pa0 d_saff_clk null null d_fa0 null saff
afa1 d_pa1 d_saff_clk null null d_fa1 null saff
afa2 d_pa2 d_saff_clk null null d_fa2 null saff
afa3 d_pa3 d_saff_clk null null d_fa3 null saff
afa4 d_pa4 d_saff_clk null null d_fa4 null saff
afa5 d_pa5 d_saff_clk null null d_fa5 null saff
afa6 d_pa6 d_saff_clk null null d_fa6 null saff
afb0 d_pb0 d_saff_clk null null d_fb0 null saff
afb1 d_pb1 d_saff_clk null null d_fb1 null saff
afb2 d_pb2 d_saff_clk null null d_fb2 null saff
afb3 d_pb3 d_saff_clk null null d_fb3 null saff
afb4 d_pb4 d_saff_clk null null d_fb4 null saff
afb5 d_pb5 d_saff_clk null null d_fb5 null saff
afb6 d_pb6 d_saff_clk null null d_fb6 null saff
.model saff d_dff clk_delay=1n set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p

asaff_out [d_fa0 d_fa1 d_fa2 d_fa3 d_fa4 d_fa5 d_fa6 d_fb0 d_fb1 d_fb2 d_fb3 d_fb4 d_fb5 d_fb6]
+         [qa0 qa1 qa2 qa3 qa4 qa5 qa6 qb0 qb1 qb2 qb3 qb4 qb5 qb6] saff_out
.model saff_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* DUT
* -----------------------------------------------------------------------------

adp_in [clk_dp rst_n en clk_a clk_b qa0 qa1 qa2 qa3 qa4 qa5 qa6 qb0 qb1 qb2 qb3 qb4 qb5 qb6]
+      [d_clk d_rst_n d_en d_clk_a d_clk_b d_qa0 d_qa1 d_qa2 d_qa3 d_qa4 d_qa5 d_qa6
+       d_qb0 d_qb1 d_qb2 d_qb3 d_qb4 d_qb5 d_qb6] dp_in
.model dp_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* d_cosim takes each vector from its most significant bit down.
adp [d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0 d_qa6 d_qa5 d_qa4 d_qa3 d_qa2 d_qa1 d_qa0
+    d_clk_b d_clk_a d_en d_rst_n d_clk]
+   [d_code_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] dp_logic
.model dp_logic d_cosim simulation="$ROOT/build/cosim/islark_dp_cosim.so" delay=10p

adp_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_code_valid]
+       [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code_valid] dp_out
.model dp_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

* -----------------------------------------------------------------------------
* Probe
* -----------------------------------------------------------------------------

* Signed code as one voltage, one volt per code
bcode code 0 v = u(v(code0)-vddd/2) + 2*u(v(code1)-vddd/2) + 4*u(v(code2)-vddd/2)
+              + 8*u(v(code3)-vddd/2) + 16*u(v(code4)-vddd/2) + 32*u(v(code5)-vddd/2)
+              + 64*u(v(code6)-vddd/2) + 128*u(v(code7)-vddd/2) + 256*u(v(code8)-vddd/2)
+              - 512*u(v(code9)-vddd/2)

.save v(code) v(code_valid)

* -----------------------------------------------------------------------------
* Control
* -----------------------------------------------------------------------------

.control
set num_threads=1
tran 1n 18u
let period = 1/2.56e6
let clock = 0
while clock < 45
  let when = (clock + 0.5) * period + 200n
  meas tran value find v(code) at=$&when
  meas tran valid find v(code_valid) at=$&when
  echo "clock $&clock code $&value valid $&valid"
  let clock = clock + 1
end
.endc

.end
