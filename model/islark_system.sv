// -----------------------------------------------------------------------------
// islark_system.sv -- model of the analog top with the datapath
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_system (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               en,
  input  real                vinp,
  input  real                vinn,
  input  logic               rate_mode,
  input  real                rate_a,
  input  real                rate_b,
  output logic signed  [9:0] code,
  output logic               code_valid,
  output logic signed [24:0] dout,
  output logic               dout_valid
);

  logic       clk_a, clk_b;
  logic [6:0] qa, qb;

  islark_model model (
    .clk       (clk),
    .en        (en),
    .vinp      (vinp),
    .vinn      (vinn),
    .rate_mode (rate_mode),
    .rate_a    (rate_a),
    .rate_b    (rate_b),
    .clk_a     (clk_a),
    .clk_b     (clk_b),
    .qa        (qa),
    .qb        (qb)
  );

  islark_dp datapath (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .clk_a      (clk_a),
    .clk_b      (clk_b),
    .qa         (qa),
    .qb         (qb),
    .code       (code),
    .code_valid (code_valid),
    .dout       (dout),
    .dout_valid (dout_valid)
  );

endmodule
