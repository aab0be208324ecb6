// -----------------------------------------------------------------------------
// islark_dp.sv -- ring phase counting and code datapath
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Top level
// -----------------------------------------------------------------------------

module islark_dp (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               en,
  input  logic               clk_a,
  input  logic               clk_b,
  input  logic         [6:0] qa,
  input  logic         [6:0] qb,
  output logic signed  [9:0] code,
  output logic               code_valid,
  output logic signed [24:0] dout,
  output logic               dout_valid
);

  localparam logic [10:0] MODULUS   = 11'd896;
  localparam int          CODE_MAX  = 511;
  localparam int          CODE_MIN  = -512;

  logic [9:0] phase_a, phase_b;
  logic [9:0] last_a, last_b;

  // Ring phases

  islark_dp_ring ring_a (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .clk_tap (clk_a),
    .q       (qa),
    .phase   (phase_a)
  );

  islark_dp_ring ring_b (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .clk_tap (clk_b),
    .q       (qb),
    .phase   (phase_b)
  );

  // First difference modulo 896

  function automatic logic [9:0] advance(input logic [9:0] current, input logic [9:0] previous);
    logic [10:0] delta;
    delta = {1'b0, current} - {1'b0, previous};
    if (delta[10])
      delta = delta + MODULUS;
    return delta[9:0];
  endfunction

  // Side subtraction

  logic signed [10:0] difference;
  logic signed [9:0]  limited;

  assign difference = $signed({1'b0, advance(phase_b, last_b)}) - $signed({1'b0, advance(phase_a, last_a)});

  // Clamp instead of wrapping, so a sample outside the rated range cannot flip the sign.
  assign limited = difference > 11'(CODE_MAX) ? 10'(CODE_MAX)
                 : difference < 11'(CODE_MIN) ? 10'(CODE_MIN)
                 : difference[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_a <= '0;
      last_b <= '0;
      code   <= '0;
    end else begin
      last_a <= phase_a;
      last_b <= phase_b;
      code   <= limited;
    end
  end

  // Valid flag

  // en is released asynchronously to clk and is synchronised by running. The
  // first flagged code spans the first and second clk edges after en.
  // Counts only share an origin when the rings start from rest, so no code
  // is flagged until en has been seen low after reset.
  logic       start_n;
  logic       armed;
  logic [1:0] running;

  assign start_n = rst_n & en;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      armed <= 1'b0;
    else if (!en)
      armed <= 1'b1;
  end

  always_ff @(posedge clk or negedge start_n) begin
    if (!start_n) begin
      running    <= '0;
      code_valid <= 1'b0;
    end else begin
      running    <= {running[0], armed};
      code_valid <= running[1];
    end
  end

  // Decimation to 80 kS/s

  islark_sinc3 decimator (
    .clk        (clk),
    .rst_n      (rst_n),
    .code       (code),
    .code_valid (code_valid),
    .dout       (dout),
    .dout_valid (dout_valid)
  );

endmodule

// -----------------------------------------------------------------------------
// One ring
// -----------------------------------------------------------------------------

module islark_dp_ring (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       clk_tap,
  input  logic [6:0] q,
  output logic [9:0] phase
);

  // Fine phase p counts SAFF crossings since en, so tap 0 falls while p = 0 and
  // rises while p = 7. The falling count is read for p = 4 to 10 and the rising
  // count for the other seven phases, which keeps each sample a quarter ring
  // period from the edge of the counter it reads, less the tap buffer delay.
  localparam logic [3:0] P_FALL      = 4'd0;
  localparam logic [3:0] P_RISE      = 4'd7;
  localparam logic [3:0] FALL_FIRST  = 4'd4;
  localparam logic [3:0] FALL_LAST   = 4'd10;
  localparam logic [6:0] REST_WORD   = 7'b1010101;
  localparam int         PHASES      = 14;
  localparam int         STAGES      = 7;

  // Gray code helpers

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int bit_index = 4; bit_index >= 0; bit_index--)
      binary[bit_index] = binary[bit_index + 1] ^ gray[bit_index];
    return binary;
  endfunction

  // Nearest valid state, ties to the lower phase

  function automatic logic [3:0] fine_phase(input logic [6:0] bits);
    logic [6:0] flips;
    logic [6:0] state;
    logic [6:0] mismatch;
    logic [3:0] best;
    int         best_distance;
    int         distance;
    flips         = bits ^ REST_WORD;
    best          = '0;
    best_distance = STAGES + 1;
    for (int p = 0; p < PHASES; p++) begin
      if (p < STAGES)
        state = 7'((8'd1 << p) - 8'd1);
      else
        state = 7'(7'h7f << (p - STAGES));
      mismatch = flips ^ state;
      distance = int'(mismatch[0]) + int'(mismatch[1]) + int'(mismatch[2]) + int'(mismatch[3])
               + int'(mismatch[4]) + int'(mismatch[5]) + int'(mismatch[6]);
      if (distance < best_distance) begin
        best_distance = distance;
        best          = 4'(p);
      end
    end
    return best;
  endfunction

  // Tap 0 counters

  // The next Gray counts are plain expressions rather than function calls,
  // because Icarus evaluates a function call on every tap edge of a long
  // model run at several times the cost.
  logic [5:0] rise_count, fall_count;
  logic [5:0] rise_binary, fall_binary;

  assign rise_binary = {rise_count[5], ^rise_count[5:4], ^rise_count[5:3], ^rise_count[5:2],
                        ^rise_count[5:1], ^rise_count[5:0]} + 6'd1;
  assign fall_binary = {fall_count[5], ^fall_count[5:4], ^fall_count[5:3], ^fall_count[5:2],
                        ^fall_count[5:1], ^fall_count[5:0]} + 6'd1;

  // Reset clears the counters too, so no output is unknown after it.
  logic clear_n;

  assign clear_n = en & rst_n;

  always_ff @(posedge clk_tap or negedge clear_n) begin
    if (!clear_n)
      rise_count <= '0;
    else
      rise_count <= rise_binary ^ (rise_binary >> 1);
  end

  always_ff @(negedge clk_tap or negedge clear_n) begin
    if (!clear_n)
      fall_count <= '0;
    else
      fall_count <= fall_binary ^ (fall_binary >> 1);
  end

  // Samples

  // The counters are captured with the SAFF decision and the SAFF word half a
  // clock later, while the SR latches hold it. A count sampled near its own edge
  // can be metastable. The phase selection never reads it, and it has a whole
  // clk period to settle before the next stage.
  logic [5:0] rise_sample, fall_sample;
  logic [6:0] word;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rise_sample <= '0;
      fall_sample <= '0;
    end else begin
      rise_sample <= rise_count;
      fall_sample <= fall_count;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      word <= REST_WORD;
    else
      word <= q;
  end

  // Total phase

  logic [3:0] fine;
  logic       use_fall;
  logic [5:0] cycles;

  assign fine     = fine_phase(word);
  assign use_fall = fine >= FALL_FIRST && fine <= FALL_LAST;

  function automatic logic [5:0] edge_passed(input logic [3:0] current, input logic [3:0] edge_phase);
    return 6'(int'(current) >= int'(edge_phase));
  endfunction

  assign cycles = use_fall ? gray_to_binary(fall_sample) - edge_passed(fine, P_FALL)
                           : gray_to_binary(rise_sample) - edge_passed(fine, P_RISE);

  assign phase = 10'(cycles) * 10'd14 + 10'(fine);

endmodule
