// -----------------------------------------------------------------------------
// islark_dp_cosim.sv -- datapath packed for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders separate ports, so every input shares one vector and every
// output another. d_cosim lists vector bits from the most significant down.
// The decimated output is left out, because no ngspice run is long enough to
// fill its window.
module islark_dp_cosim (
  input  logic [18:0] ins,
  output logic [10:0] outs
);

  logic signed [9:0] code;
  logic              code_valid;

  islark_dp datapath (
    .clk        (ins[0]),
    .rst_n      (ins[1]),
    .en         (ins[2]),
    .clk_a      (ins[3]),
    .clk_b      (ins[4]),
    .qa         (ins[11:5]),
    .qb         (ins[18:12]),
    .code       (code),
    .code_valid (code_valid),
    .dout       (),
    .dout_valid ()
  );

  assign outs = {code_valid, code};

endmodule
