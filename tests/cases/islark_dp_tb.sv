// -----------------------------------------------------------------------------
// islark_dp_tb.sv -- datapath testbench with ideal ring models
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_dp_tb;

  localparam real CLOCK_PERIOD = 390.625;
  localparam int  STAGES       = 7;

  // Settings

  real rate [2];
  int  state [2];
  real rate_a;
  real rate_b;
  int  first_state;
  int  second_state;
  real tap_delay;
  real saff_skew;
  real saff_delay;
  real crossing;
  real guard;
  real fraction;
  int  clocks;
  int  segments;
  int  tie;
  int  decode_table;

  initial begin
    rate_a       = 190.0;
    rate_b       = 203.0;
    first_state  = 0;
    second_state = 7;
    tap_delay    = 0.15;
    saff_skew    = 0.0;
    saff_delay   = 1.0;
    crossing     = 0.5;
    guard        = 0.02;
    fraction     = 0.5;
    clocks       = 40;
    segments     = 2;
    tie          = 1;
    decode_table = 0;
    void'($value$plusargs("rate_a=%f", rate_a));
    void'($value$plusargs("rate_b=%f", rate_b));
    void'($value$plusargs("tap_delay=%f", tap_delay));
    void'($value$plusargs("saff_skew=%f", saff_skew));
    void'($value$plusargs("saff_delay=%f", saff_delay));
    void'($value$plusargs("crossing=%f", crossing));
    void'($value$plusargs("guard=%f", guard));
    void'($value$plusargs("fraction=%f", fraction));
    void'($value$plusargs("clocks=%d", clocks));
    void'($value$plusargs("segments=%d", segments));
    void'($value$plusargs("first_state=%d", first_state));
    void'($value$plusargs("second_state=%d", second_state));
    void'($value$plusargs("tie=%d", tie));
    void'($value$plusargs("decode_table=%d", decode_table));
    rate[0]  = rate_a;
    rate[1]  = rate_b;
    state[0] = first_state;
    state[1] = second_state;
  end

  // Device under test

  logic              clk = 1'b1;
  logic              rst_n;
  logic              en;
  logic              clk_a, clk_b;
  logic        [6:0] qa, qb;
  logic signed [9:0] code;
  logic              code_valid;

  islark_dp dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .clk_a      (clk_a),
    .clk_b      (clk_b),
    .qa         (qa),
    .qb         (qb),
    .code       (code),
    .code_valid (code_valid)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Ring phase

  // Phase x counts transitions since en. Tap j switches at x = j + 0.5 + 7m,
  // and SAFF k flips at the crossing of taps k and k + 1, a fraction of a
  // stage after tap k.
  realtime start [2];
  int      epoch [2];
  logic    running = 1'b0;

  function automatic real stage(input int ring);
    return CLOCK_PERIOD / rate[ring];
  endfunction

  function automatic real phase_at(input int ring, input realtime when);
    if (!running || when <= start[ring])
      return 0.0;
    return (when - start[ring]) / stage(ring);
  endfunction

  function automatic logic tap(input int index, input real x);
    int toggles;
    toggles = 0;
    if (x >= index + 0.5)
      toggles = $rtoi($floor((x - 0.5 - index) / STAGES)) + 1;
    return logic'(index % 2 == 0) ^ logic'(toggles % 2);
  endfunction

  function automatic logic [6:0] saff_word(input real x);
    logic [6:0] word;
    for (int index = 0; index < STAGES; index++)
      word[index] = tap(index, x - crossing);
    if (x <= 0.0)
      word[6] = logic'(tie);
    return word;
  endfunction

  // Buffered tap 0

  logic [1:0] tap0 = 2'b11;

  initial begin
    clk_a = 1'b1;
    clk_b = 1'b1;
  end

  always @(tap0[0]) clk_a <= #(tap_delay) tap0[0];
  always @(tap0[1]) clk_b <= #(tap_delay) tap0[1];

  task automatic run_tap0(input int ring);
    int      my_epoch;
    int      edge_index;
    realtime when;
    my_epoch   = epoch[ring];
    edge_index = 0;
    forever begin
      when = start[ring] + (0.5 + STAGES * edge_index) * stage(ring);
      #(when - $realtime);
      if (epoch[ring] != my_epoch || !running)
        return;
      tap0[ring] = logic'(edge_index % 2);
      edge_index++;
    end
  endtask

  // SAFFs

  // The decision is taken at clk plus the skew and held by the SR latch until
  // the next decision appears one clk-to-q later. An output due before the clk
  // edge is issued at the edge instead, which the datapath cannot tell apart.
  real saff_phase [2];

  always @(posedge clk) begin
    logic [6:0] word [2];
    real        output_delay;
    for (int ring = 0; ring < 2; ring++) begin
      saff_phase[ring] = phase_at(ring, $realtime + saff_skew);
      word[ring]       = saff_word(saff_phase[ring]);
    end
    output_delay = saff_skew + saff_delay > 0.0 ? saff_skew + saff_delay : 0.0;
    fork
      begin
        #(output_delay);
        qa = word[0];
        qb = word[1];
      end
    join_none
  end

  initial begin
    qa = saff_word(0.0);
    qb = saff_word(0.0);
  end

  // Metastable samples

  // A counter sample whose own edge lies within a quarter ring period of the
  // sample, less the SAFF crossing offset, skew and tap buffer delay that
  // shift the decoded phase, is replaced by a wrong value. The datapath may
  // use none of them, so any use shows in the code.
  int corrupted = 0;

  function automatic real window(input int ring);
    real offset;
    offset = (crossing - 0.5) * stage(ring) - saff_skew - tap_delay;
    return 3.5 * stage(ring) - (offset < 0.0 ? -offset : offset) - guard;
  endfunction

  function automatic int near_edges(input int ring, input realtime when);
    real position;
    int  nearest;
    int  found;
    found = 0;
    if (!running)
      return 0;
    position = ((when - tap_delay - start[ring]) / stage(ring) - 0.5) / STAGES;
    nearest  = $rtoi($floor(position));
    for (int edge_index = nearest - 1; edge_index <= nearest + 2; edge_index++) begin
      realtime edge_time;
      if (edge_index < 0)
        continue;
      edge_time = start[ring] + (0.5 + STAGES * edge_index) * stage(ring) + tap_delay;
      if (edge_time - when < window(ring) && when - edge_time < window(ring))
        found |= (edge_index % 2 == 0) ? 1 : 2;
    end
    return found;
  endfunction

  localparam logic [5:0] GARBLE = 6'b100101;

  logic [5:0] wrong_fall_a, wrong_rise_a, wrong_fall_b, wrong_rise_b;

  // A forced variable keeps its value after release until the next clk edge
  // writes it, which is exactly the life of one sample.
  always @(posedge clk) begin
    int a_edges, b_edges;
    a_edges = near_edges(0, $realtime);
    b_edges = near_edges(1, $realtime);
    #0.001;
    wrong_fall_a = dut.ring_a.fall_sample ^ GARBLE;
    wrong_rise_a = dut.ring_a.rise_sample ^ GARBLE;
    wrong_fall_b = dut.ring_b.fall_sample ^ GARBLE;
    wrong_rise_b = dut.ring_b.rise_sample ^ GARBLE;
    if (a_edges[0]) begin
      force dut.ring_a.fall_sample = wrong_fall_a;
      release dut.ring_a.fall_sample;
    end
    if (a_edges[1]) begin
      force dut.ring_a.rise_sample = wrong_rise_a;
      release dut.ring_a.rise_sample;
    end
    if (b_edges[0]) begin
      force dut.ring_b.fall_sample = wrong_fall_b;
      release dut.ring_b.fall_sample;
    end
    if (b_edges[1]) begin
      force dut.ring_b.rise_sample = wrong_rise_b;
      release dut.ring_b.rise_sample;
    end
    corrupted += int'(a_edges[0]) + int'(a_edges[1]) + int'(b_edges[0]) + int'(b_edges[1]);
  end

  // Record

  int edge_count = 0;

  always @(posedge clk) begin
    #2.0;
    $display("edge %0d rst_n %0d en %0d valid %0d code %0d xa %.6f xb %.6f",
             edge_count, rst_n, en, code_valid, code, saff_phase[0], saff_phase[1]);
    edge_count++;
  end

  // Phase decoder table

  logic [6:0] table_word;

  task automatic print_decode_table();
    for (int value = 0; value < 128; value++) begin
      table_word = 7'(value);
      force dut.ring_a.word = table_word;
      #1.0;
      $display("word %0d fine %0d", value, dut.ring_a.fine);
    end
    release dut.ring_a.word;
  endtask

  // Sequence

  // en is raised so that ring A sits in the chosen state at the next clk edge.
  task automatic enable(input int chosen_state);
    realtime next_edge;
    realtime rise_time;
    next_edge = ($rtoi($realtime / CLOCK_PERIOD) + 2) * CLOCK_PERIOD;
    rise_time = next_edge + saff_skew - (chosen_state + fraction) * stage(0);
    while (rise_time <= $realtime + 1.0)
      rise_time += CLOCK_PERIOD;
    while (rise_time - CLOCK_PERIOD * $floor(rise_time / CLOCK_PERIOD) < 3.0)
      rise_time -= 3.0;
    #(rise_time - $realtime);
    start[0] = $realtime;
    start[1] = $realtime;
    epoch[0]++;
    epoch[1]++;
    running = 1'b1;
    en      = 1'b1;
    fork
      run_tap0(0);
      run_tap0(1);
    join_none
  endtask

  task automatic disable_rings();
    en      = 1'b0;
    running = 1'b0;
    tap0    = 2'b11;
  endtask

  // Both controls go from unknown to low at time zero, so the asynchronous
  // clears see an edge as they would at power-up.
  initial begin
    rst_n    = 1'b0;
    en       = 1'b0;
    epoch[0] = 0;
    epoch[1] = 0;
    #1.0;
    repeat (2) @(posedge clk);
    #(CLOCK_PERIOD / 4.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    if (decode_table != 0) begin
      print_decode_table();
      $finish;
    end
    for (int segment = 0; segment < segments; segment++) begin
      enable(state[segment]);
      repeat (clocks) @(posedge clk);
      #(CLOCK_PERIOD / 3.0);
      disable_rings();
      repeat (3) @(posedge clk);
    end
    #(CLOCK_PERIOD / 3.0);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #3.0;
    $display("corrupted %0d", corrupted);
    $finish;
  end

endmodule
