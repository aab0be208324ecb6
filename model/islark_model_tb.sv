// -----------------------------------------------------------------------------
// islark_model_tb.sv -- model and datapath bench for long records
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_model_tb;

  localparam real PI = 3.14159265358979323846;

  // Settings

  int    clocks;
  real   vdiff;
  real   amplitude;
  real   frequency;
  bit    sine;
  string codes_file;
  string dout_file;
  int    codes_handle;
  int    dout_handle;

  initial begin
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
      $fatal(1, "islark_model_tb: +clocks=N is required");
    sine = $value$plusargs("amplitude=%f", amplitude);
    if (sine) begin
      if (!$value$plusargs("frequency=%f", frequency))
        $fatal(1, "islark_model_tb: +amplitude needs +frequency");
      if ($test$plusargs("vdiff="))
        $fatal(1, "islark_model_tb: give either +vdiff or +amplitude");
    end else if (!$value$plusargs("vdiff=%f", vdiff))
      $fatal(1, "islark_model_tb: +vdiff=V or +amplitude=V with +frequency=HZ is required");
    if (!$value$plusargs("codes=%s", codes_file))
      $fatal(1, "islark_model_tb: +codes=FILE is required");
    codes_handle = $fopen(codes_file, "w");
    if (codes_handle == 0)
      $fatal(1, "islark_model_tb: cannot write %s", codes_file);
    dout_handle = 0;
    if ($value$plusargs("dout=%s", dout_file)) begin
      dout_handle = $fopen(dout_file, "w");
      if (dout_handle == 0)
        $fatal(1, "islark_model_tb: cannot write %s", dout_file);
    end
  end

  // Model and datapath

  logic               clk = 1'b1;
  logic               rst_n;
  logic               en;
  real                vinp;
  real                vinn;
  logic signed [9:0]  code;
  logic               code_valid;
  logic signed [24:0] dout;
  logic               dout_valid;

  islark_system system (
    .rate_mode (1'b0),
    .rate_a    (0.0),
    .rate_b    (0.0),
    .*
  );

  // Clock at the corner's own rate

  real half_period;

  initial begin
    #0;
    half_period = 0.5e9 / system.model.fclk_hz;
    forever #(half_period) clk = ~clk;
  end

  // Input

  // The input of the edge to come is set half a period ahead, so the model
  // reads it at the edge without a race. Edge 0 is the first after en, whose
  // sample opens the first valid code.
  int edge_index = -1;

  function automatic real differential(input int index);
    if (!sine)
      return vdiff;
    return index < 0 ? 0.0 : amplitude * $sin(2.0 * PI * frequency * index / system.model.fclk_hz);
  endfunction

  initial begin
    #0;
    vinp = system.model.vcm_v + differential(-1) / 2.0;
    vinn = system.model.vcm_v - differential(-1) / 2.0;
  end

  always @(negedge clk) begin
    vinp = system.model.vcm_v + differential(edge_index + 1) / 2.0;
    vinn = system.model.vcm_v - differential(edge_index + 1) / 2.0;
  end

  always @(posedge clk)
    if (en === 1'b1)
      edge_index++;

  // Record

  int written = 0;

  always @(posedge clk) begin
    #1.0;
    if (code_valid === 1'b1) begin
      $fdisplay(codes_handle, "%0d", code);
      written++;
    end else if (written > 0)
      $fatal(1, "islark_model_tb: code_valid fell after %0d codes", written);
    if (dout_handle != 0 && dout_valid === 1'b1)
      $fdisplay(dout_handle, "%0d", dout);
    if (written == clocks) begin
      $fclose(codes_handle);
      if (dout_handle != 0)
        $fclose(dout_handle);
      $display("islark_model_tb: %0d codes written", written);
      $finish;
    end
  end

  // Sequence

  // en rises a third of a period after an edge, away from every sample.
  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    #1.0;
    repeat (2) @(posedge clk);
    #(half_period / 2.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #(half_period * 2.0 / 3.0);
    en = 1'b1;
  end

endmodule
