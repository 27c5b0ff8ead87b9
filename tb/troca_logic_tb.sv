// Self-checking testbench of the TROCA controller and its start-up calibration around the loop model.

`timescale 1ns / 1ps

module troca_logic_tb;

  localparam int StageAStart = 128;
  localparam int StageBStart = 248;
  localparam int DoneCycle   = 368;
  localparam int DoneLimit   = 400;
  localparam int Windows     = 16;
  localparam int Pairs       = 8;
  localparam int ResetTrim   = 32;
  localparam real RailLevel  = 0.55;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        mode = 1'b0;
  logic        trim_load = 1'b0;
  logic [11:0] trim_in = '0;
  real         vin = 0.0;
  logic        a_hi, a_lo, b_hi, b_lo;
  logic        sel_in, cal_a, cal_b, cal_pol;
  logic [5:0]  trim_a, trim_b;
  logic [8:0]  code;
  logic        code_valid, rnd_bit, rnd_valid, cal_done, escape;

  troca_ctrl ctrl (.*);

  troca_model model (
      .clk, .vin, .sel_in, .cal_a, .cal_b, .cal_pol, .trim_a, .trim_b,
      .a_hi, .a_lo, .b_hi, .b_lo
  );

  always #50 clk = ~clk;

  // CHECKS
  string phase = "start-up";
  int    cycle = -1;                  // cycle n starts at the n-th rising edge after reset release
  int    passed = 0;
  int    failures = 0;
  int    unknown_outputs = 0;         // cycles after the first reset with an unknown output

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failures++;
      $display("FAIL [%s, cycle %0d]: %s", phase, cycle, what);
    end
  endtask

  // SAMPLES
  // Every cycle is sampled a quarter period after its rising edge (rise) and after its
  // falling edge (fall), clear of the controller's and the model's edges.
  typedef struct packed {
    logic       sel_in, cal_a, cal_b, cal_pol;
    logic [5:0] trim_a, trim_b;
    logic [8:0] code;
    logic       code_valid, rnd_bit, rnd_valid, cal_done, escape;
  } outputs_t;

  localparam outputs_t ResetOutputs = {4'b0000, 6'd32, 6'd32, 9'd256, 5'b00000};

  outputs_t rise, fall;
  outputs_t fall_before;                      // fall sample of the previous cycle
  int       a_now = 0, b_now = 0;             // decisions of this cycle
  int       a_last = 0, b_last = 0, b_before = 0;
  bit       a_raw, b_raw;
  bit       mode_now = 1'b0;                  // mode at this cycle's rising edge
  real      vin_edge = 0.0;                   // vin at this cycle's rising edge
  bit       rail_now;
  bit       released = 1'b0;
  bit       calibrating = 1'b0;
  bit       operating = 1'b0;

  function automatic outputs_t current_outputs();
    return {sel_in, cal_a, cal_b, cal_pol, trim_a, trim_b, code,
            code_valid, rnd_bit, rnd_valid, cal_done, escape};
  endfunction

  function automatic int decision(input logic hi, input logic lo);
    return (hi & lo) ? 1 : ((!hi && !lo) ? -1 : 0);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // PARAMETER FILE REFERENCE
  // m from the calibration residues sets the expected search, and m from G and VD the
  // nearest code, as the transistor benches compute it.
  real m_residue [2][64];
  real m_bench [2][64];
  int  expected_trial [2][Pairs];
  int  expected_code [2];
  int  nearest_code [2];

  function automatic real on_line(input real low, input real high, input int c);
    return low + (high - low) * real'(c - model.code_low) / real'(model.code_high - model.code_low);
  endfunction

  task automatic plan_calibration();
    real gain, step_size, ratio;
    int  c, t;
    for (int stage = 0; stage < 2; stage++) begin
      for (int k = 0; k < 64; k++) begin
        m_residue[stage][k] =
            (on_line(model.residue_low[stage][0], model.residue_high[stage][0], k)
             - on_line(model.residue_low[stage][1], model.residue_high[stage][1], k)) / (2.0 * model.vref);
        gain      = on_line(model.gain_low[stage], model.gain_high[stage], k);
        step_size = on_line(model.step_low[stage], model.step_high[stage], k);
        ratio     = step_size / (gain * model.vref);
        m_bench[stage][k] = (2.0 * ratio - 1.0) / (1.0 - ratio);
      end

      nearest_code[stage] = 0;
      for (int k = 1; k < 64; k++)
        if (magnitude(m_bench[stage][k]) < magnitude(m_bench[stage][nearest_code[stage]]))
          nearest_code[stage] = k;

      c = 0;
      for (int b = 5; b >= 0; b--) begin
        t = c + (1 << b);
        expected_trial[stage][5 - b] = t;
        if (m_residue[stage][t] > 0.0) c = t;
      end
      expected_trial[stage][6] = c;
      expected_trial[stage][7] = (c == 63) ? 63 : c + 1;
      expected_code[stage] = (c != 63 && m_residue[stage][c] + m_residue[stage][c + 1] > 0.0) ? c + 1 : c;
      if (c != 63)
        check(magnitude(m_residue[stage][c] + m_residue[stage][c + 1]) > 2.0 / 8192.0,
              $sformatf("parameter file: stage %s m(%0d) + m(%0d) is too close to zero",
                        stage_name(stage), c, c + 1));

      // Every sign that the search takes must be clear of the conversion's one-count error.
      for (int i = 0; i < Pairs; i++)
        check(magnitude(m_residue[stage][expected_trial[stage][i]]) > 2.0 / 8192.0,
              $sformatf("parameter file: stage %s m(%0d) = %.5f is too close to zero",
                        stage_name(stage), expected_trial[stage][i], m_residue[stage][expected_trial[stage][i]]));
      check(expected_code[stage] == nearest_code[stage],
            $sformatf("parameter file: stage %s search gives %0d, nearest code %0d",
                      stage_name(stage), expected_code[stage], nearest_code[stage]));
      check(model.noise[stage] == 0.0 && model.settling[stage] == 0.0,
            $sformatf("parameter file: stage %s needs noise and settling 0 for known codes", stage_name(stage)));
      $display("stage %s: nearest code %0d, trial codes %0d %0d %0d %0d %0d %0d %0d %0d",
               stage_name(stage), nearest_code[stage],
               expected_trial[stage][0], expected_trial[stage][1], expected_trial[stage][2],
               expected_trial[stage][3], expected_trial[stage][4], expected_trial[stage][5],
               expected_trial[stage][6], expected_trial[stage][7]);
    end
  endtask

  // EDGE TIMING
  // cal_a must move on rising edges and cal_b on falling edges, each high for one period.
  // Rising edges come at 50 ns modulo 100 ns.
  time cal_a_rose = 0, cal_b_rose = 0;
  bit  cal_a_high = 1'b0, cal_b_high = 1'b0;

  always @(cal_a)
    if (rst_n === 1'b1 && released) begin
      check($time % 100 == 50, $sformatf("cal_a changed to %b at %0d ns, off a rising edge", cal_a, $time));
      if (cal_a === 1'b1) begin
        cal_a_rose = $time;
        cal_a_high = 1'b1;
      end else if (cal_a_high) begin
        check($time - cal_a_rose == 100, $sformatf("cal_a high for %0d ns", $time - cal_a_rose));
        cal_a_high = 1'b0;
      end
    end

  always @(cal_b)
    if (rst_n === 1'b1 && released) begin
      check($time % 100 == 0, $sformatf("cal_b changed to %b at %0d ns, off a falling edge", cal_b, $time));
      if (cal_b === 1'b1) begin
        cal_b_rose = $time;
        cal_b_high = 1'b1;
      end else if (cal_b_high) begin
        check($time - cal_b_rose == 100, $sformatf("cal_b high for %0d ns", $time - cal_b_rose));
        cal_b_high = 1'b0;
      end
    end

  always @(cal_pol or trim_a or trim_b)
    if (rst_n === 1'b1 && calibrating)
      check($time % 100 == 50, $sformatf("cal_pol or a trim changed at %0d ns, off a rising edge", $time));

  // ONE CYCLE
  task automatic step();
    @(posedge clk);
    if (released) cycle++;
    a_last   = a_now;
    b_before = b_last;
    b_last   = b_now;
    mode_now = mode;
    vin_edge = vin;
    fall_before = fall;

    #25;
    rise  = current_outputs();
    a_now = decision(a_hi, a_lo);
    a_raw = a_hi ^ a_lo;

    @(negedge clk);
    #25;
    fall     = current_outputs();
    b_now    = decision(b_hi, b_lo);
    b_raw    = b_hi ^ b_lo;
    rail_now = magnitude(model.out_a) > RailLevel || magnitude(model.out_b) > RailLevel;

    // Reduction XOR in place of $isunknown, which misreads known vectors in Icarus here.
    if ((^rise) === 1'bx || (^fall) === 1'bx) begin
      unknown_outputs++;
      check(1'b0, $sformatf("unknown output: %b / %b", rise, fall));
    end

    if (rst_n !== 1'b1) begin
      check(rise === ResetOutputs, $sformatf("outputs %b during reset", rise));
      check(fall === ResetOutputs, $sformatf("outputs %b during reset", fall));
    end else if (released) begin
      if (calibrating) calibration_cycle();
      else if (operating) operation_cycle();
    end
  endtask

  // CALIBRATION MONITOR
  int  done_cycle;
  bit  timed_out;
  bit  load_pending;                  // a trim_load was applied during the calibration
  int  loaded_a, loaded_b;
  int  final_a, final_b;
  bit  wait_ok;
  string wait_note;

  int  window_value [2][Windows];
  int  window_trim [2][Windows];
  bit  window_open;
  int  window_stage, window_index, window_start;
  int  other_trim;

  // Window properties, each reported once a window with its first miss
  localparam int Pulse = 0, Polarity = 1, Trim = 2, OtherTrim = 3, Quiet = 4;
  bit    window_ok [5];
  string window_note [5];

  function automatic string stage_name(input int stage);
    return stage == 0 ? "A" : "B";
  endfunction

  task automatic open_window(input int stage, input int index);
    window_open  = 1'b1;
    window_stage = stage;
    window_index = index;
    window_start = cycle;
    window_value[stage][index] = 0;
    window_trim[stage][index]  = stage == 0 ? int'(rise.trim_a) : int'(rise.trim_b);
    for (int k = 0; k < 5; k++) window_ok[k] = 1'b1;
  endtask

  task automatic close_window();
    string name;
    name = $sformatf("window %s%0d from cycle %0d", stage_name(window_stage), window_index, window_start);
    for (int k = 0; k < 5; k++) check(window_ok[k], {name, ": ", window_note[k]});
    window_open = 1'b0;
  endtask

  // Measured difference of a pair against the sign of m at the code that was applied.
  task automatic check_pair(input int stage, input int pair);
    int  d, t;
    real m;
    d = window_value[stage][2 * pair] - window_value[stage][2 * pair + 1];
    t = window_trim[stage][2 * pair];
    m = m_residue[stage][t];
    check(d != 0 && ((d > 0) == (m > 0.0)),
          $sformatf("stage %s code %0d measured d = %0d against m = %.4f", stage_name(stage), t, d, m));
  endtask

  task automatic report_stage(input int stage);
    string codes, differences;
    codes = "";
    differences = "";
    for (int pair = 0; pair < Pairs; pair++) begin
      codes = {codes, $sformatf(" %0d", window_trim[stage][2 * pair])};
      differences = {differences, $sformatf(" %0d",
                     window_value[stage][2 * pair] - window_value[stage][2 * pair + 1])};
    end
    $display("stage %s calibration: codes%s, d%s", stage_name(stage), codes, differences);
  endtask

  // Decision k of a window (1 to 12) lands at 2^(12 - k).
  function automatic int weight(input int k);
    return 1 << (12 - k);
  endfunction

  task automatic note_sample(input int item, input bit half, input bit ok, input string what);
    if (!ok && window_ok[item]) begin
      window_ok[item]   = 1'b0;
      window_note[item] = $sformatf("cycle %0d %s: %s", cycle, half ? "fall" : "rise", what);
    end
  endtask

  task automatic calibration_cycle();
    int       stage, index, position, base, offset, converted, trial, expected_other;
    bit       pol;
    outputs_t sample;

    if (rise.cal_done === 1'b1) begin
      finish_calibration();
      return;
    end

    // Wait for the bias and the CMFB
    if (cycle < StageAStart) begin
      if (wait_ok && (rise.cal_a || fall.cal_a || rise.cal_b || fall.cal_b)) begin
        wait_ok = 1'b0;
        wait_note = $sformatf("calibration sample in cycle %0d, before cycle 128", cycle);
      end
      if (wait_ok && (rise.trim_a != ResetTrim || rise.trim_b != ResetTrim)) begin
        wait_ok = 1'b0;
        wait_note = $sformatf("trims %0d %0d in cycle %0d of the wait", rise.trim_a, rise.trim_b, cycle);
      end
      if (cycle == StageAStart - 1) check(wait_ok, wait_note);
      return;
    end

    if (cycle >= DoneLimit) begin
      if (!timed_out) begin
        timed_out = 1'b1;
        check(1'b0, "no cal_done within 400 cycles of reset release");
      end
      return;
    end
    if (cycle >= DoneCycle) return;

    // Windows
    // A pair takes 15 cycles: 7 for arrangement 0, whose last decision lands in the
    // first cycle of arrangement 1, and 8 for arrangement 1.
    stage    = cycle < StageBStart ? 0 : 1;
    base     = stage == 0 ? StageAStart : StageBStart;
    offset   = (cycle - base) % 15;
    index    = 2 * ((cycle - base) / 15) + (offset >= 7 ? 1 : 0);
    position = offset >= 7 ? offset - 7 : offset;
    pol      = index % 2;
    trial    = expected_trial[stage][index / 2];

    if (position == 0) begin
      open_window(stage, index);
      if (stage == 1 && index == 0) begin
        other_trim = int'(rise.trim_a);
        check(other_trim == expected_code[0],
              $sformatf("trim_a %0d while B is calibrated, expected stage A's code %0d", other_trim, expected_code[0]));
      end
    end
    expected_other = stage == 0 ? ResetTrim : other_trim;

    for (int half = 0; half < 2; half++) begin
      sample = half ? fall : rise;
      note_sample(Pulse, half, sample.cal_a == (stage == 0 && position == 0),
                  $sformatf("cal_a %b", sample.cal_a));
      note_sample(Pulse, half, sample.cal_b == (stage == 1 && position == (half ? 0 : 1)),
                  $sformatf("cal_b %b", sample.cal_b));
      note_sample(Polarity, half, sample.cal_pol === pol,
                  $sformatf("cal_pol %b, expected %b", sample.cal_pol, pol));
      note_sample(Trim, half, (stage == 0 ? sample.trim_a : sample.trim_b) == trial,
                  $sformatf("trim_%s %0d, expected %0d", stage == 0 ? "a" : "b",
                            stage == 0 ? sample.trim_a : sample.trim_b, trial));
      note_sample(OtherTrim, half, (stage == 0 ? sample.trim_b : sample.trim_a) == expected_other,
                  $sformatf("trim_%s %0d, expected %0d", stage == 0 ? "b" : "a",
                            stage == 0 ? sample.trim_b : sample.trim_a, expected_other));
      note_sample(Quiet, half, !sample.sel_in && !sample.code_valid && !sample.rnd_valid && !sample.escape
                        && !sample.cal_done,
                  $sformatf("sel_in %b code_valid %b rnd_valid %b escape %b cal_done %b", sample.sel_in,
                            sample.code_valid, sample.rnd_valid, sample.escape, sample.cal_done));
    end

    // Residue conversion of every window still converting, D1 to D12 as the stages decide them
    for (int k = 0; k <= index; k++) begin
      converted = cycle - (base + 15 * (k / 2) + 7 * (k % 2));
      if (converted < 1 || converted > 7) continue;
      if (stage == 0) begin
        if (converted <= 6) window_value[0][k] += b_now * weight(2 * converted - 1);
        if (converted >= 2) window_value[0][k] += a_now * weight(2 * converted - 2);
      end else if (converted >= 2) begin
        window_value[1][k] += a_now * weight(2 * converted - 3);
        window_value[1][k] += b_now * weight(2 * converted - 2);
      end
    end

    if (position == (index % 2 == 1 ? 7 : 6)) begin
      close_window();
      if (index % 2 == 1) check_pair(stage, index / 2);
      if (index == Windows - 1) report_stage(stage);
    end
  endtask

  task automatic finish_calibration();
    done_cycle  = cycle;
    calibrating = 1'b0;
    if (window_open) close_window();
    if (cycle < StageAStart) check(wait_ok, wait_note);

    // Only a cal_b pulse that rose half a cycle earlier may still be high.
    check(!rise.cal_a && !fall.cal_a && !fall.cal_b && !(rise.cal_b && !fall_before.cal_b),
          "cal_a or cal_b pulse in the cycle that cal_done rises");
    check(!rise.code_valid && !rise.rnd_valid && !rise.escape,
          "code_valid, rnd_valid or escape in the cycle that cal_done rises");
    check(!rise.sel_in, "sel_in in the cycle that cal_done rises, expected in the cycle after");

    if (load_pending) begin
      check(rise.trim_a == loaded_a && rise.trim_b == loaded_b,
            $sformatf("trims %0d %0d after trim_load, expected %0d %0d", rise.trim_a, rise.trim_b,
                      loaded_a, loaded_b));
      if (!timed_out)
        $display("%s: trim_load ended the calibration in cycle %0d", phase, cycle);
    end else begin
      $display("%s: cal_cycles = %0d, codes %0d %0d", phase, cycle, rise.trim_a, rise.trim_b);
      check(cycle == DoneCycle, $sformatf("cal_done rose in cycle %0d, expected %0d", cycle, DoneCycle));
      check(cycle <= DoneLimit, $sformatf("cal_done after %0d cycles, limit %0d", cycle, DoneLimit));
      check(rise.trim_a == nearest_code[0],
            $sformatf("stage A found code %0d, nearest code %0d", rise.trim_a, nearest_code[0]));
      check(rise.trim_b == nearest_code[1],
            $sformatf("stage B found code %0d, nearest code %0d", rise.trim_b, nearest_code[1]));
    end
    final_a = int'(rise.trim_a);
    final_b = int'(rise.trim_b);
    start_operation();
  endtask

  // OPERATION MONITOR
  // Expected behaviour from the cycle after cal_done: frames every 10 cycles in convert
  // mode, a seed at each generate entry, escapes on repeated non-zero decisions and the
  // decimated stream after the 16-bit discard.
  bit  generating;                    // mode at the previous rising edge, as the sequencer holds it
  int  frame_start, next_frame;       // next_frame -1 for a frame of free phase
  bit  frame_broken;
  real frame_vin;
  int  code_held;
  int  codes_checked = 0;
  int  escapes = 0;
  int  rail_cycles = 0;
  int  seeds = 0;

  bit  segment_raw [$];               // static, because Icarus crashes on automatic queues
  bit  segment_out [$];
  bit  reference [$];
  int  segment_start;
  bit  segment_input;
  int  bits_checked = 0;

  task automatic start_operation();
    operating     = 1'b1;
    generating    = 1'b0;
    frame_start   = -100;
    frame_broken  = 1'b1;
    next_frame    = done_cycle >= StageAStart ? done_cycle + 1 : -1;
    code_held     = int'(rise.code);
    segment_start = -1;
    segment_raw.delete();
    segment_out.delete();

    // An early frame or seed has failed already, so it is followed from here on.
    if (rise.sel_in && mode_now) begin
      generating    = 1'b1;
      segment_start = done_cycle;
      segment_input = 1'b1;
    end else if (rise.sel_in) begin
      frame_start  = done_cycle;
      frame_broken = 1'b0;
      next_frame   = done_cycle + 10;
    end
  endtask

  `include "parity_reference.svh"

  task automatic close_segment(input int last_cycle);
    int count;
    if (segment_start < 0) return;
    count = parity_reference(last_cycle);
    check(segment_out.size() == count,
          $sformatf("segment from cycle %0d gave %0d random bits, expected %0d",
                    segment_start, segment_out.size(), count));
    for (int i = 0; i < segment_out.size() && i < reference.size(); i++)
      check(segment_out[i] == reference[i],
            $sformatf("random bit %0d of the segment from cycle %0d", i, segment_start));
    bits_checked += segment_out.size();
    segment_raw.delete();
    segment_out.delete();
    segment_start = -1;
  endtask

  task automatic operation_cycle();
    bit seed_expected, escape_expected, frame_expected, valid_expected, bit_expected;
    bit in_pair, across;
    int age;
    real target;

    // Always
    check(rise.cal_done && fall.cal_done, "cal_done fell");
    check(!rise.cal_b && !fall.cal_b, "cal_b after the calibration");
    check(rise.cal_a == rise.escape && fall.cal_a == rise.cal_a,
          $sformatf("cal_a %b/%b with escape %b", rise.cal_a, fall.cal_a, rise.escape));
    check(rise.trim_a == final_a && rise.trim_b == final_b && fall.trim_a == final_a && fall.trim_b == final_b,
          $sformatf("trims %0d %0d moved from %0d %0d", rise.trim_a, rise.trim_b, final_a, final_b));

    // Seeds and escapes
    seed_expected   = mode_now && !generating;
    escape_expected = 1'b0;
    if (mode_now && generating && segment_start >= 0) begin
      age     = cycle - segment_start;
      in_pair = a_last != 0 && a_last == b_last;
      across  = b_before != 0 && b_before == a_last;
      if (age == 2) escape_expected = segment_input && in_pair;
      else if (age >= 3) escape_expected = in_pair || across;
    end
    check(rise.escape == escape_expected,
          $sformatf("escape %b, expected %b (decisions %0d %0d %0d)", rise.escape, escape_expected,
                    b_before, a_last, b_last));

    // Frames
    if (frame_start >= 0 && cycle > frame_start && cycle <= frame_start + 4 && mode_now) frame_broken = 1'b1;
    if (cycle == frame_start + 1) frame_vin = vin_edge;
    if (mode_now) begin
      check(rise.sel_in == seed_expected, $sformatf("sel_in %b in generate mode, expected %b",
                                                    rise.sel_in, seed_expected));
    end else begin
      frame_expected = generating || (next_frame < 0 ? rise.sel_in : cycle == next_frame);
      check(rise.sel_in == frame_expected,
            $sformatf("sel_in %b in convert mode, expected %b", rise.sel_in, frame_expected));
      if (rise.sel_in) begin
        frame_start  = cycle;
        frame_broken = 1'b0;
        next_frame   = cycle + 10;
      end else if (frame_expected) begin
        next_frame = -1;
      end
    end

    valid_expected = !frame_broken && cycle == frame_start + 5;
    check(rise.code_valid == valid_expected,
          $sformatf("code_valid %b, expected %b (frame from cycle %0d)", rise.code_valid, valid_expected,
                    frame_start));
    if (rise.code_valid) begin
      if (valid_expected) begin
        target = 256.0 + 256.0 * frame_vin / model.vref;
        check(magnitude(real'(rise.code) - target) <= 1.0,
              $sformatf("code %0d for %.4f V, expected %.1f", rise.code, frame_vin, target));
        codes_checked++;
      end
      code_held = int'(rise.code);
    end else begin
      check(rise.code == code_held, $sformatf("code %0d not held at %0d", rise.code, code_held));
    end

    // Random stream
    if (mode_now && (rise.sel_in || rise.escape)) begin
      check(!rise.rnd_valid, "rnd_valid in a seed cycle");
      close_segment(cycle - 1);
      segment_start = cycle;
      segment_input = rise.sel_in;
      if (rise.sel_in) seeds++;
      if (rise.escape) escapes++;
    end else if (mode_now && segment_start >= 0) begin
      age = cycle - segment_start;
      bit_expected = age >= 26 && (age - 26) % 16 < 8;
      check(rise.rnd_valid == bit_expected,
            $sformatf("rnd_valid %b %0d cycles after the seed, expected %b", rise.rnd_valid, age, bit_expected));
      segment_raw.push_back(a_raw);
      segment_raw.push_back(b_raw);
      if (rise.rnd_valid) segment_out.push_back(rise.rnd_bit);
    end else if (mode_now) begin
      check(!rise.rnd_valid, "rnd_valid in generate mode before any seed");
    end else begin
      if (segment_start >= 0) close_segment(cycle - 1);
      check(!rise.rnd_valid && !rise.escape, "rnd_valid or escape in convert mode");
    end

    if (rail_now) rail_cycles++;
    generating = mode_now;
  endtask

  // STIMULUS
  task automatic reset_controller(input int cycles);
    if (operating) close_segment(cycle);
    rst_n       = 1'b0;
    released    = 1'b0;
    calibrating = 1'b0;
    operating   = 1'b0;
    cal_a_high  = 1'b0;
    cal_b_high  = 1'b0;
    trim_load   = 1'b0;
    segment_raw.delete();
    segment_out.delete();
    #1 check(current_outputs() === ResetOutputs, $sformatf("outputs %b at reset", current_outputs()));
    repeat (cycles) step();

    rst_n = 1'b1;
    #1 check(current_outputs() === ResetOutputs, $sformatf("outputs %b after reset release", current_outputs()));
    cycle        = -1;
    released     = 1'b1;
    calibrating  = 1'b1;
    timed_out    = 1'b0;
    load_pending = 1'b0;
    wait_ok      = 1'b1;
    wait_note    = "";
    window_open  = 1'b0;
    other_trim   = ResetTrim;
  endtask

  // Reset, then the calibration to its end. break_cycle resets again in that cycle,
  // load_cycle applies trim_load at the edge that starts it, and with toggle the mode
  // changes at cycles 150, 200 and 260. A controller that never raises cal_done gets
  // the expected codes through trim_load, so that the later checks still run.
  task automatic calibrate(input string label, input int break_cycle, input int load_cycle, input bit toggle);
    bit broken;
    phase  = label;
    broken = 1'b0;
    mode   = 1'b0;
    vin    = 0.0;
    reset_controller(3);
    while (calibrating) begin
      step();
      trim_load = 1'b0;
      if (!calibrating) break;
      if (toggle && (cycle + 1 == 150 || cycle + 1 == 260)) mode = 1'b1;
      if (toggle && cycle + 1 == 200) mode = 1'b0;
      if (cycle + 1 == load_cycle) begin
        loaded_a     = 29;
        loaded_b     = 35;
        trim_in      = {6'(loaded_b), 6'(loaded_a)};
        trim_load    = 1'b1;
        load_pending = 1'b1;
      end
      if (timed_out && !load_pending) begin
        loaded_a     = expected_code[0];
        loaded_b     = expected_code[1];
        trim_in      = {6'(loaded_b), 6'(loaded_a)};
        trim_load    = 1'b1;
        load_pending = 1'b1;
      end
      if (cycle == break_cycle && !broken) begin
        broken = 1'b1;
        $display("%s: reset in cycle %0d", phase, cycle);
        reset_controller(3);
      end
    end
    trim_in = '0;
  endtask

  // Bounded waits, so that a controller that stops framing fails rather than hangs
  task automatic wait_for_code();
    int count;
    count = 0;
    do begin
      step();
      count++;
    end while (!rise.code_valid && count < 40);
    check(rise.code_valid, "no code_valid within 40 cycles");
  endtask

  task automatic wait_for_frame();
    int count;
    count = 0;
    do begin
      step();
      count++;
    end while (!rise.sel_in && count < 40);
    check(rise.sel_in, "no sel_in within 40 cycles");
  endtask

  // Each level is set after a code, so the next frame samples it.
  task automatic convert_levels(input string label, input real first, input real last, input int count);
    int start;
    phase = label;
    start = codes_checked;
    mode  = 1'b0;
    for (int k = 0; k < count; k++) begin
      wait_for_code();
      vin = count == 1 ? first : first + (last - first) * k / (count - 1);
    end
    repeat (2) wait_for_code();
    check(codes_checked - start >= count, $sformatf("%0d codes checked, expected %0d or more",
                                                    codes_checked - start, count));
  endtask

  task automatic generate_for(input string label, input real seed_level, input int cycles);
    int entry_seeds, entry_bits;
    phase = label;
    vin   = seed_level;
    mode  = 1'b1;
    entry_seeds = 0;
    entry_bits  = 0;
    repeat (cycles) begin
      step();
      if (rise.sel_in) entry_seeds++;
      if (rise.rnd_valid) entry_bits++;
    end
    check(entry_seeds == 1, $sformatf("%0d seeds in one generate entry", entry_seeds));
    check(entry_bits >= 8, $sformatf("%0d random bits in %0d generate cycles", entry_bits, cycles));
    mode = 1'b0;
    vin  = 0.0;
  endtask

  // A seed beyond full scale must escape straight away and the loop must leave the rail.
  task automatic escape_from_rail(input real seed_level);
    int seed_cycle, first_escape, start_escapes, late_rails, start_bits;
    phase = $sformatf("escape from %.2f V", seed_level);
    vin  = seed_level;
    mode = 1'b1;
    seed_cycle    = -1;
    first_escape  = -1;
    start_escapes = escapes;
    rail_cycles   = 0;
    late_rails    = 0;
    start_bits    = 0;
    repeat (100) begin
      step();
      if (rise.sel_in && seed_cycle < 0) seed_cycle = cycle;
      if (rise.escape && first_escape < 0) begin
        first_escape = cycle;
        check(rise.cal_a, "escape without cal_a");
      end
      if (seed_cycle >= 0 && cycle > seed_cycle + 20 && rail_now) late_rails++;
      if (rise.rnd_valid) start_bits++;
    end
    $display("%s: escape %0d cycles after the seed, %0d escapes, rail_cycles = %0d, %0d random bits",
             phase, first_escape - seed_cycle, escapes - start_escapes, rail_cycles, start_bits);
    check(first_escape >= 0 && first_escape - seed_cycle <= 3,
          $sformatf("first escape %0d cycles after the seed", first_escape - seed_cycle));
    check(rail_cycles <= 8, $sformatf("rail_cycles = %0d, limit 8", rail_cycles));
    check(late_rails == 0, $sformatf("loop at a rail in %0d cycles after the first 20", late_rails));
    check(start_bits >= 8, $sformatf("%0d random bits after the escape", start_bits));
    mode = 1'b0;
    vin  = 0.0;
  endtask

  // Generate mode is seen from frame cycle 3, so the frame loses D5 to D8.
  task automatic break_frame();
    int start, broken_codes;
    phase = "mode change in a frame";
    mode = 1'b0;
    vin  = 0.21;
    wait_for_code();
    wait_for_frame();
    start = cycle;
    repeat (2) step();
    mode = 1'b1;
    broken_codes = 0;
    repeat (40) begin
      step();
      if (rise.code_valid && cycle <= start + 9) broken_codes++;
    end
    check(broken_codes == 0, "code_valid for the frame that the mode change broke");
    vin = -0.27;
    convert_levels("convert after a broken frame", -0.27, -0.27, 1);

    // And back to generate in the middle of a frame, for one cycle only
    phase = "one generate cycle in a frame";
    wait_for_frame();
    step();
    mode = 1'b1;
    step();
    mode = 1'b0;
    convert_levels("convert after a one-cycle generate entry", 0.38, 0.38, 1);
  endtask

  // SEQUENCE
  int start_seeds;

  initial begin
    model.load_parameters();
    plan_calibration();

    #5;
    calibrate("first calibration", -1, -1, 1'b0);
    convert_levels("convert", -0.45, 0.45, 10);

    generate_for("generate 1", 0.1234, 200);
    convert_levels("convert after generate 1", -0.4, 0.3, 3);
    generate_for("generate 2", -0.3141, 120);
    convert_levels("convert after generate 2", 0.44, -0.1, 3);
    generate_for("generate 3", 0.0472, 120);
    convert_levels("convert after generate 3", 0.02, -0.44, 3);

    escape_from_rail(0.55);
    convert_levels("convert after the escape", 0.12, -0.33, 3);

    break_frame();

    start_seeds = seeds;
    calibrate("mode changes during the calibration", -1, -1, 1'b1);
    phase = "generate after the calibration";
    repeat (80) step();
    check(seeds - start_seeds == 1, $sformatf("%0d seeds after a calibration that ended in generate mode",
                                              seeds - start_seeds));
    convert_levels("convert after the mode changes", -0.2, 0.2, 3);

    calibrate("reset during the calibration", 260, -1, 1'b0);
    convert_levels("convert after the second reset", 0.3, -0.3, 3);

    calibrate("trim_load during the calibration", -1, 180, 1'b0);
    phase = "after trim_load";
    repeat (100) step();
    convert_levels("convert after trim_load", -0.35, 0.35, 3);
    generate_for("generate after trim_load", 0.1977, 80);

    // At the start of a B window, before its cal_b, and with the pulse high
    calibrate("trim_load at a window start", -1, 263, 1'b0);
    convert_levels("convert after trim_load at a window start", 0.25, -0.05, 2);
    calibrate("trim_load during a cal_b pulse", -1, 271, 1'b0);
    convert_levels("convert after trim_load during a cal_b pulse", -0.15, 0.4, 2);
    step();

    if (segment_start >= 0) close_segment(cycle);
    check(codes_checked >= 30, $sformatf("only %0d codes checked", codes_checked));
    check(bits_checked >= 64, $sformatf("only %0d random bits checked", bits_checked));
    check(escapes >= 1, "no escape seen");

    $display("codes_checked = %0d", codes_checked);
    $display("random_bits_checked = %0d", bits_checked);
    $display("escapes = %0d", escapes);
    $display("checks_passed = %0d", passed);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    // The figures are judged by the sign-off rows, so a failed check still ends normally.
    $finish;
  end

endmodule
