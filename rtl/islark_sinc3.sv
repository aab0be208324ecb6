// -----------------------------------------------------------------------------
// islark_sinc3.sv -- sinc3 decimator of the code stream by 32
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module islark_sinc3 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed  [9:0] code,
  input  logic               code_valid,
  output logic signed [24:0] dout,
  output logic               dout_valid
);

  // The gain is 32^3, so 25 bits hold every output of a 10-bit code and the
  // integrators may wrap, as the combs take the wrap out again.
  localparam int WIDTH  = 25;
  localparam int FACTOR = 32;

  // A window of 94 codes spans three outputs, so the first two after a start
  // are partial and are not flagged.
  localparam int PARTIAL = 2;

  typedef logic signed [WIDTH-1:0] word_t;

  word_t      integral_1, integral_2, integral_3;
  word_t      delayed_1, delayed_2, delayed_3;
  logic [4:0] phase;
  logic [1:0] outputs;

  // Integrators at the code rate

  word_t sum_1, sum_2, sum_3;

  assign sum_1 = integral_1 + WIDTH'(code);
  assign sum_2 = integral_2 + sum_1;
  assign sum_3 = integral_3 + sum_2;

  // Combs at the output rate

  word_t difference_1, difference_2, difference_3;

  assign difference_1 = sum_3 - delayed_1;
  assign difference_2 = difference_1 - delayed_2;
  assign difference_3 = difference_2 - delayed_3;

  // Every code after a start counts, and a missing code_valid starts again
  // from cleared state, so each record decimates on its own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout       <= '0;
      {integral_1, integral_2, integral_3} <= '0;
      {delayed_1, delayed_2, delayed_3}    <= '0;
      phase      <= '0;
      outputs    <= '0;
      dout_valid <= 1'b0;
    end else if (!code_valid) begin
      {integral_1, integral_2, integral_3} <= '0;
      {delayed_1, delayed_2, delayed_3}    <= '0;
      phase      <= '0;
      outputs    <= '0;
      dout_valid <= 1'b0;
    end else begin
      integral_1 <= sum_1;
      integral_2 <= sum_2;
      integral_3 <= sum_3;
      phase      <= phase + 5'd1;
      dout_valid <= 1'b0;
      if (phase == 5'(FACTOR - 1)) begin
        delayed_1  <= sum_3;
        delayed_2  <= difference_1;
        delayed_3  <= difference_2;
        dout       <= difference_3;
        dout_valid <= outputs == 2'(PARTIAL);
        if (outputs != 2'(PARTIAL))
          outputs <= outputs + 2'd1;
      end
    end
  end

endmodule
