// -----------------------------------------------------------------------------
// islark_reset_tb.sv -- unknown datapath outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_reset_tb;

  localparam real CLOCK_PERIOD = 390.625;

  // Model and datapath

  logic               clk = 1'b1;
  logic               rst_n;
  logic               en;
  logic signed [9:0]  code;
  logic               code_valid;
  logic signed [24:0] dout;
  logic               dout_valid;

  islark_system system (
    .vinp      (0.0),
    .vinn      (0.0),
    .rate_mode (1'b1),
    .rate_a    (190.37),
    .rate_b    (203.91),
    .*
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Checks

  int unknown = 0;
  int checks  = 0;
  bit armed   = 1'b0;

  task automatic check(input string moment);
    logic [36:0] outputs;
    int          count;
    outputs = {code, code_valid, dout, dout_valid};
    count   = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if ($isunknown(outputs[index]))
        count++;
    if (count > 0)
      $display("unknown %0d bits %s at %.3f ns: code %b valid %b dout %b dvalid %b",
               count, moment, $realtime, code, code_valid, dout, dout_valid);
    unknown += count;
    checks++;
  endtask

  // Every clk edge from the first reset on, both halves of the period
  always @(posedge clk) begin
    #1.0;
    if (armed)
      check("after a rising clk edge");
  end

  always @(negedge clk) begin
    #1.0;
    if (armed)
      check("after a falling clk edge");
  end

  // Sequence

  // The first reset meets every register unknown, with en low. The second is
  // asserted while both rings convert, and the third while en is high and
  // the sinc3 window is part filled, released with en still high.
  task automatic reset_pulse(input string moment, input real offset, input int clocks);
    #(offset);
    rst_n = 1'b0;
    #1.0;
    check(moment);
    armed = 1'b1;
    repeat (clocks) @(posedge clk);
    #(CLOCK_PERIOD / 4.0);
    rst_n = 1'b1;
  endtask

  initial begin
    en = 1'b0;
    reset_pulse("with en low, from power-up", CLOCK_PERIOD / 5.0, 3);
    repeat (4) @(posedge clk);
    #(CLOCK_PERIOD / 3.0);
    en = 1'b1;
    repeat (200) @(posedge clk);
    reset_pulse("with en high, converting", CLOCK_PERIOD / 5.0, 3);
    repeat (50) @(posedge clk);
    reset_pulse("with en high, window part filled", CLOCK_PERIOD / 7.0, 2);
    repeat (200) @(posedge clk);
    #(CLOCK_PERIOD / 3.0);
    en = 1'b0;
    repeat (5) @(posedge clk);

    #3.0;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
