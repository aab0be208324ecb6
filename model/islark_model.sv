// -----------------------------------------------------------------------------
// islark_model.sv -- real-number model of the Islark analog top
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module islark_model #(
  parameter real TAP_DELAY  = 0.15,
  parameter real SAFF_DELAY = 0.4,
  parameter real CROSSING   = 0.5
) (
  input  logic       clk,
  input  logic       en,
  input  real        vinp,
  input  real        vinn,
  input  logic       rate_mode,
  input  real        rate_a,
  input  real        rate_b,
  output logic       clk_a,
  output logic       clk_b,
  output logic [6:0] qa,
  output logic [6:0] qb
);

  localparam int         STAGES      = 7;
  localparam int         MAX_ORDER   = 8;
  localparam int         SOURCES     = 4;
  localparam int         SECTIONS    = 13;
  localparam real        PI          = 3.14159265358979323846;
  localparam real        TWO_PI      = 2.0 * PI;
  localparam real        LOWEST_POLE = 0.1;
  localparam real        POLE_STEP   = 3.16227766016837933;
  localparam real        RATE_PERIOD = 390.625;
  localparam logic [6:0] REST_WORD   = 7'b1010101;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  string corner;
  int    fit_order;
  real   fclk_hz;
  real   vcm_v;
  real   gm_white    [2];
  real   gm_flicker  [2];
  real   ring_white;
  real   ring_flicker;
  real   fit         [2][MAX_ORDER + 1];
  bit    noise_on;
  bit    use_params;

  localparam int KEYS = 10 + 2 * (MAX_ORDER + 1);

  string key_name  [KEYS];
  string key_value [KEYS];
  int    key_count;

  function automatic string without_comment(input string line);
    for (int index = 0; index < line.len(); index++)
      if (line[index] == "#")
        return line.substr(0, index - 1);
    return line;
  endfunction

  function automatic int key_index(input string name);
    for (int index = 0; index < key_count; index++)
      if (key_name[index] == name)
        return index;
    return -1;
  endfunction

  function automatic real number(input string name, input string file);
    int    index;
    real   value;
    string text;
    index = key_index(name);
    if (index < 0)
      $fatal(1, "islark_model: %s gives no %s", file, name);
    text = key_value[index];
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "islark_model: %s has %s %s, not a number", file, name, text);
    return value;
  endfunction

  task automatic read_params(input string file);
    int    handle;
    int    fields;
    int    line_number;
    string line;
    string name;
    string value;
    string extra;
    string expected [$];

    handle = $fopen(file, "r");
    if (handle == 0)
      $fatal(1, "islark_model: cannot open parameter file %s", file);
    key_count   = 0;
    line_number = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      fields = $sscanf(without_comment(line), "%s %s %s", name, value, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "islark_model: %s:%0d: expected 'name value'", file, line_number);
      if (key_index(name) >= 0)
        $fatal(1, "islark_model: %s:%0d: %s is given twice", file, line_number, name);
      if (key_count == KEYS)
        $fatal(1, "islark_model: %s:%0d: unknown %s", file, line_number, name);
      key_name[key_count]  = name;
      key_value[key_count] = value;
      key_count++;
    end
    $fclose(handle);

    fit_order = $rtoi(number("fit_order", file));
    if (fit_order < 1 || fit_order > MAX_ORDER || real'(fit_order) != number("fit_order", file))
      $fatal(1, "islark_model: %s: fit_order must be an integer from 1 to %0d", file, MAX_ORDER);

    // Every key of the file format, and nothing else
    expected = '{"corner", "fit_order", "fclk_hz", "vcm_v", "gm_white_a", "gm_flicker_a",
                 "gm_white_b", "gm_flicker_b", "ring_white", "ring_flicker"};
    for (int power = 0; power <= fit_order; power++) begin
      expected.push_back($sformatf("fit_a_%0d", power));
      expected.push_back($sformatf("fit_b_%0d", power));
    end
    foreach (expected[index])
      if (key_index(expected[index]) < 0)
        $fatal(1, "islark_model: %s: missing %s", file, expected[index]);
    for (int index = 0; index < key_count; index++) begin
      bit known;
      known = 1'b0;
      foreach (expected[other])
        known |= expected[other] == key_name[index];
      if (!known)
        $fatal(1, "islark_model: %s: unknown %s", file, key_name[index]);
    end

    corner        = key_value[key_index("corner")];
    fclk_hz       = number("fclk_hz", file);
    vcm_v         = number("vcm_v", file);
    gm_white[0]   = number("gm_white_a", file);
    gm_flicker[0] = number("gm_flicker_a", file);
    gm_white[1]   = number("gm_white_b", file);
    gm_flicker[1] = number("gm_flicker_b", file);
    ring_white    = number("ring_white", file);
    ring_flicker  = number("ring_flicker", file);
    for (int power = 0; power <= MAX_ORDER; power++) begin
      fit[0][power] = power <= fit_order ? number($sformatf("fit_a_%0d", power), file) : 0.0;
      fit[1][power] = power <= fit_order ? number($sformatf("fit_b_%0d", power), file) : 0.0;
    end
    if (fclk_hz <= 0.0)
      $fatal(1, "islark_model: %s: fclk_hz must be positive", file);
    if (gm_white[0] < 0.0 || gm_flicker[0] < 0.0 || gm_white[1] < 0.0 || gm_flicker[1] < 0.0
        || ring_white < 0.0 || ring_flicker < 0.0)
      $fatal(1, "islark_model: %s: a noise density is negative", file);
  endtask

  // ---------------------------------------------------------------------------
  // Noise
  // ---------------------------------------------------------------------------

  // Sources 0 and 1 are the input-referred gm noise of sides A and B in volts,
  // sources 2 and 3 the relative frequency noise of rings A and B. Each is a
  // white part plus a 1/f part, sampled once per clk period and held.
  //
  // The 1/f part is the sum of 13 first-order sections with poles from 0.1 Hz
  // to 100 kHz, two per decade. A section with pole f_i and a low-frequency
  // density of 2 ln(r) / pi times K / f_i, r being the pole spacing, gives
  // K / f within 0.15 dB from 1 Hz to 10 kHz and within 0.5 dB from 0.3 Hz to
  // 30 kHz. Below the lowest pole the sum flattens and above the highest it
  // falls as 1/f^2, where white noise dominates.
  //
  // A section is updated every 2^n clk periods, at least 100 times its pole,
  // and held in between, which keeps the draws near three per source and
  // clock. The step grows as the pole falls, so the sections due at a clock
  // are the fastest ones, and a running sum holds the rest.
  //
  // Draws come from $dist_normal, seeded from +seed, in steps of 1e-6 of a
  // standard deviation.
  integer draw_seed;

  real white_sigma   [SOURCES];
  real section_gain  [SOURCES][SECTIONS];
  real section_pole  [SECTIONS];
  real section_state [SOURCES][SECTIONS];
  int  section_step  [SECTIONS];
  real flicker_sum   [SOURCES];
  bit  flicker_on    [SOURCES];
  int  noise_clock;

  function real normal();
    return $dist_normal(draw_seed, 0, 1000000) * 1.0e-6;
  endfunction

  task automatic setup_noise(input int seed);
    real white   [SOURCES];
    real flicker [SOURCES];
    real share;

    draw_seed = seed;
    white   = '{gm_white[0], gm_white[1], ring_white, ring_white};
    flicker = '{gm_flicker[0], gm_flicker[1], ring_flicker, ring_flicker};
    share   = $ln(POLE_STEP);

    for (int section = 0; section < SECTIONS; section++) begin
      real pole;
      pole = LOWEST_POLE * (POLE_STEP ** section);
      section_step[section] = 1;
      while (pole * 2 * section_step[section] * 100.0 <= fclk_hz && section_step[section] < (1 << 20))
        section_step[section] *= 2;
      section_pole[section] = $exp(-TWO_PI * pole * section_step[section] / fclk_hz);
    end
    noise_clock = 0;

    // Each section holds a variance of K ln(r) whatever its pole, and starts
    // from a draw of it, so the slow sections need no settling.
    noise_on = 1'b0;
    for (int source = 0; source < SOURCES; source++) begin
      white_sigma[source] = $sqrt(white[source] * fclk_hz / 2.0);
      flicker_on[source]  = flicker[source] > 0.0;
      noise_on |= white[source] > 0.0 || flicker_on[source];
      flicker_sum[source] = 0.0;
      for (int section = 0; section < SECTIONS; section++) begin
        section_gain[source][section]  = $sqrt((1.0 - section_pole[section] ** 2) * flicker[source] * share);
        section_state[source][section] = flicker_on[source] ? $sqrt(flicker[source] * share) * normal() : 0.0;
        flicker_sum[source] += section_state[source][section];
      end
    end
  endtask

  function real noise_sample(input int source);
    real total;
    total = white_sigma[source] > 0.0 ? white_sigma[source] * normal() : 0.0;
    if (flicker_on[source]) begin
      for (int section = SECTIONS - 1; section >= 0 && noise_clock % section_step[section] == 0; section--) begin
        real previous;
        previous = section_state[source][section];
        section_state[source][section] = section_pole[section] * previous
                                       + section_gain[source][section] * normal();
        flicker_sum[source] += section_state[source][section] - previous;
      end
      total += flicker_sum[source];
    end
    return total;
  endfunction

  // ---------------------------------------------------------------------------
  // Ring frequency
  // ---------------------------------------------------------------------------

  // Transitions per clk period from each side's own input
  function automatic real count_of(input int side, input real offset);
    real total;
    total = 0.0;
    for (int power = fit_order; power >= 0; power--)
      total = total * offset + fit[side][power];
    return total;
  endfunction

  realtime last_clock;
  real     clock_period;
  real     speed [2];

  task automatic update_speed();
    real count  [2];
    real offset [2];
    if (rate_mode === 1'b1) begin
      count[0] = rate_a;
      count[1] = rate_b;
      speed[0] = (count[0] > 0.0 ? count[0] : 0.0) / clock_period;
      speed[1] = (count[1] > 0.0 ? count[1] : 0.0) / clock_period;
      return;
    end
    offset[0] = vinp - vcm_v;
    offset[1] = vinn - vcm_v;
    if (noise_on) begin
      noise_clock++;
      offset[0] += noise_sample(0);
      offset[1] += noise_sample(1);
    end
    for (int side = 0; side < 2; side++) begin
      count[side] = count_of(side, offset[side]);
      if (noise_on)
        count[side] *= 1.0 + noise_sample(2 + side);
      speed[side] = (count[side] > 0.0 ? count[side] : 0.0) * fclk_hz * 1.0e-9;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Ring phase and tap 0
  // ---------------------------------------------------------------------------

  // x counts ring transitions since en. Tap j switches at x = j + 0.5 + 7m, so
  // tap 0 falls first, and SAFF k flips at the crossing of taps k and k + 1,
  // CROSSING of a stage after tap k switches.
  real     phase      [2];
  realtime phase_time [2];
  bit      running    [2];
  int      planned    [2];
  realtime stopped;

  function automatic real phase_now(input int side);
    if (!running[side])
      return 0.0;
    return phase[side] + speed[side] * ($realtime - phase_time[side]);
  endfunction

  // Every tap 0 crossing up to the next expected clk edge is scheduled at once
  // as a transport event on the buffered tap, which costs one event a crossing.
  // The clk period is taken as steady. A late edge gets its missed crossings
  // at once, and crossings planned past an early edge keep the old speed.
  // Crossings still pending when en falls are masked by the rest level.
  logic tap_a, tap_b;
  logic rest_a, rest_b;

  assign clk_a = tap_a | rest_a;
  assign clk_b = tap_b | rest_b;

  task automatic plan_crossings(input int side, input real horizon);
    real  delay;
    int   index;
    logic level;
    if (!running[side] || speed[side] <= 0.0)
      return;
    index   = planned[side];
    level   = logic'(index % 2);
    delay   = (0.5 + STAGES * index - phase[side]) / speed[side] + TAP_DELAY;
    if (delay < TAP_DELAY)
      delay = TAP_DELAY;
    while (delay <= horizon + TAP_DELAY) begin
      if (side == 0)
        tap_a <= #(delay) level;
      else
        tap_b <= #(delay) level;
      index++;
      level = ~level;
      delay = (0.5 + STAGES * index - phase[side]) / speed[side] + TAP_DELAY;
    end
    planned[side] = index;
  endtask

  // ---------------------------------------------------------------------------
  // SAFFs
  // ---------------------------------------------------------------------------

  // SAFF 6 compares tap 6 with tap 0, which are both high at rest. The model
  // resolves that tie to the rest word.
  function automatic logic [6:0] saff_word(input real x);
    logic [6:0] word;
    real        position;
    int         toggles;
    position = x - CROSSING;
    for (int stage = 0; stage < STAGES; stage++) begin
      toggles     = position >= stage + 0.5 ? $rtoi($floor((position - 0.5 - stage) / STAGES)) + 1 : 0;
      word[stage] = REST_WORD[stage] ^ logic'(toggles % 2);
    end
    return word;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  string params_file;
  int    seed;

  // Phase at the last sampling edge, read by benches
  real   sampled [2];

  initial begin
    tap_a         = 1'b1;
    tap_b         = 1'b1;
    rest_a        = 1'b1;
    rest_b        = 1'b1;
    stopped       = -1.0e9;
    qa            = REST_WORD;
    qb            = REST_WORD;
    running       = '{1'b0, 1'b0};
    planned       = '{0, 0};
    phase         = '{0.0, 0.0};
    phase_time    = '{0.0, 0.0};
    speed         = '{0.0, 0.0};
    sampled       = '{0.0, 0.0};
    clock_period  = RATE_PERIOD;
    last_clock    = -1.0;
    noise_on      = 1'b0;
    use_params    = $value$plusargs("params=%s", params_file);
    fit_order     = 1;
    fclk_hz       = 1.0e9 / RATE_PERIOD;
    vcm_v         = 0.0;
    foreach (fit[side, power])
      fit[side][power] = 0.0;

    if (use_params) begin
      read_params(params_file);
      if (!$value$plusargs("seed=%d", seed))
        $fatal(1, "islark_model: +seed=N is required with +params");
      setup_noise(seed);
    end

    #0;
    if (!use_params && rate_mode !== 1'b1)
      $fatal(1, "islark_model: +params=FILE is required unless rate_mode is 1");
    update_speed();
  end

  // Each clk edge samples the taps, then sets the speed of the next period.
  always @(posedge clk) begin
    logic [6:0] word [2];
    if (last_clock >= 0.0)
      clock_period = $realtime - last_clock;
    last_clock = $realtime;

    for (int side = 0; side < 2; side++) begin
      phase[side]      = phase_now(side);
      phase_time[side] = $realtime;
      word[side]    = running[side] ? saff_word(phase[side]) : REST_WORD;
      sampled[side] = running[side] ? phase[side] : 0.0;
    end
    qa <= #(SAFF_DELAY) word[0];
    qb <= #(SAFF_DELAY) word[1];

    update_speed();
    plan_crossings(0, clock_period);
    plan_crossings(1, clock_period);
  end

  // A crossing of the last run could still be pending after a short pause.
  always @(posedge en) begin
    if ($realtime - stopped < clock_period)
      $fatal(1, "islark_model: en was low for less than one clk period");
    for (int side = 0; side < 2; side++) begin
      running[side]    = 1'b1;
      phase[side]      = 0.0;
      phase_time[side] = $realtime;
      planned[side]    = 0;
    end
    tap_a  = 1'b1;
    tap_b  = 1'b1;
    rest_a = 1'b0;
    rest_b = 1'b0;
    plan_crossings(0, last_clock >= 0.0 ? last_clock + clock_period - $realtime : clock_period);
    plan_crossings(1, last_clock >= 0.0 ? last_clock + clock_period - $realtime : clock_period);
  end

  always @(negedge en) begin
    stopped = $realtime;
    for (int side = 0; side < 2; side++) begin
      running[side] = 1'b0;
      phase[side]   = 0.0;
    end
    rest_a <= #(TAP_DELAY) 1'b1;
    rest_b <= #(TAP_DELAY) 1'b1;
  end

endmodule
