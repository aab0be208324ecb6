// -----------------------------------------------------------------------------
// islark_rtl_tb.sv -- datapath driven by the model at set ring rates
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_rtl_tb;

  localparam real CLOCK_PERIOD = 390.625;
  localparam real GUARD        = 0.02;

  // Settings

  real rate_a;
  real rate_b;
  int  first_state;
  int  second_state;
  real fraction;
  int  clocks;

  initial begin
    fraction = 0.5;
    if (!$value$plusargs("rate_a=%f", rate_a) || !$value$plusargs("rate_b=%f", rate_b)
        || !$value$plusargs("first_state=%d", first_state)
        || !$value$plusargs("second_state=%d", second_state)
        || !$value$plusargs("clocks=%d", clocks))
      $fatal(1, "islark_rtl_tb: +rate_a, +rate_b, +first_state, +second_state and +clocks are required");
    void'($value$plusargs("fraction=%f", fraction));
  end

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
    .rate_a    (rate_a),
    .rate_b    (rate_b),
    .*
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Possibly metastable counter samples

  // A counter sample whose own tap 0 edge lies within a quarter ring period
  // of the sampling edge, less the tap buffer delay and the crossing offset,
  // is replaced by a wrong value. The datapath may use none of them. The
  // decision waits until the later edges are known, at most until just
  // before the next clk edge, so edges later than that are left alone.
  localparam logic [5:0] GARBLE = 6'b100101;

  realtime last_fall [2] = '{-1.0e9, -1.0e9};
  realtime last_rise [2] = '{-1.0e9, -1.0e9};
  int      garbled       = 0;

  // Edges of an earlier run are forgotten, because the counters start again.
  always @(posedge en) begin
    last_fall = '{-1.0e9, -1.0e9};
    last_rise = '{-1.0e9, -1.0e9};
  end

  always @(negedge system.clk_a) last_fall[0] = $realtime;
  always @(posedge system.clk_a) last_rise[0] = $realtime;
  always @(negedge system.clk_b) last_fall[1] = $realtime;
  always @(posedge system.clk_b) last_rise[1] = $realtime;

  function automatic real window(input int ring);
    real stage;
    real offset;
    stage  = CLOCK_PERIOD / (ring == 0 ? rate_a : rate_b);
    offset = (system.model.CROSSING - 0.5) * stage - system.model.TAP_DELAY;
    return 3.5 * stage - (offset < 0.0 ? -offset : offset) - GUARD;
  endfunction

  function automatic bit near(input realtime edge_time, input realtime sample, input real width);
    return edge_time - sample < width && sample - edge_time < width;
  endfunction

  logic [5:0] wrong;

  // A forced variable keeps its value after release until the next clk edge
  // writes it, which is the life of one sample.
  `define GARBLE(HIT, SAMPLE) \
    if (HIT) begin \
      wrong = SAMPLE ^ GARBLE; \
      force SAMPLE = wrong; \
      release SAMPLE; \
    end

  always @(posedge clk) begin
    realtime sample;
    real     width [2];
    real     wait_time;
    bit      hit [4];
    sample    = $realtime;
    width[0]  = window(0);
    width[1]  = window(1);
    wait_time = width[0] > width[1] ? width[0] : width[1];
    if (wait_time > CLOCK_PERIOD - 2.0)
      wait_time = CLOCK_PERIOD - 2.0;
    #(wait_time);
    hit[0] = en === 1'b1 && near(last_fall[0], sample, width[0]);
    hit[1] = en === 1'b1 && near(last_rise[0], sample, width[0]);
    hit[2] = en === 1'b1 && near(last_fall[1], sample, width[1]);
    hit[3] = en === 1'b1 && near(last_rise[1], sample, width[1]);
    `GARBLE(hit[0], system.datapath.ring_a.fall_sample)
    `GARBLE(hit[1], system.datapath.ring_a.rise_sample)
    `GARBLE(hit[2], system.datapath.ring_b.fall_sample)
    `GARBLE(hit[3], system.datapath.ring_b.rise_sample)
    garbled += int'(hit[0]) + int'(hit[1]) + int'(hit[2]) + int'(hit[3]);
  end

  // Record

  // Each line holds the controls at a clk edge, both ring phases the model
  // sampled there, and the outputs just after it.
  int edge_count = 0;

  always @(posedge clk) begin
    logic enabled;
    logic reset_n;
    enabled = en;
    reset_n = rst_n;
    #1.0;
    $display("edge %0d rst_n %b en %b xa %.9f xb %.9f valid %b code %0d dvalid %b dout %0d",
             edge_count, reset_n, enabled, system.model.sampled[0], system.model.sampled[1],
             code_valid, code, dout_valid, dout);
    edge_count++;
  end

  // Sequence

  // en rises so that ring A sits in the chosen state at the next clk edge,
  // and never within 3 ns of an edge.
  task automatic enable(input int chosen_state);
    realtime next_edge;
    realtime rise_time;
    real     stage;
    stage     = CLOCK_PERIOD / rate_a;
    next_edge = ($rtoi($realtime / CLOCK_PERIOD) + 2) * CLOCK_PERIOD;
    rise_time = next_edge - (chosen_state + fraction) * stage;
    while (rise_time <= $realtime + 1.0)
      rise_time += CLOCK_PERIOD;
    while (rise_time - CLOCK_PERIOD * $floor(rise_time / CLOCK_PERIOD) < 3.0
           || rise_time - CLOCK_PERIOD * $floor(rise_time / CLOCK_PERIOD) > CLOCK_PERIOD - 3.0)
      rise_time -= 3.0;
    #(rise_time - $realtime);
    en = 1'b1;
  endtask

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    #1.0;
    $display("crossing %.6f", system.model.CROSSING);
    repeat (2) @(posedge clk);
    #(CLOCK_PERIOD / 4.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    enable(first_state);
    repeat (clocks) @(posedge clk);
    #(CLOCK_PERIOD / 3.0);
    en = 1'b0;
    repeat (3) @(posedge clk);
    enable(second_state);
    repeat (clocks) @(posedge clk);
    #(CLOCK_PERIOD / 3.0);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(CLOCK_PERIOD / 3.0);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3.0;
    $display("garbled %0d", garbled);
    $display("done");
    $finish;
  end

endmodule
