// Self-checking testbench for the TROCA controller.

`timescale 1ns / 1ps

module troca_ctrl_tb;

  localparam int Cycles = 2000;

  // DUT
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       mode = 1'b0;
  logic       trim_load = 1'b0;
  logic [11:0] trim_in = '0;
  logic       a_hi = 1'b0, a_lo = 1'b1, b_hi = 1'b0, b_lo = 1'b1;
  logic       sel_in, cal_a, cal_b, cal_pol;
  logic [5:0] trim_a, trim_b;
  logic [8:0] code;
  logic       code_valid, rnd_bit, rnd_valid, cal_done, escape;

  troca_ctrl dut (.*);

  always #50 clk = ~clk;

  // CHECKS
  int cycle = -1;
  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;              // cycles with an unknown output after reset

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL in cycle %0d: %s", cycle, what);
    end
  endtask

  // DECISIONS
  // Codes: +1 (hi lo = 11), 0 (01), -1 (00) and 2 for the impossible 10,
  // which counts as 0 and gives raw bit 1.
  int seed_value = 12345;
  int a_history [Cycles];
  int b_history [Cycles];

  function automatic logic [1:0] encode(input int d);
    case (d)
      1:       return 2'b11;
      0:       return 2'b01;
      -1:      return 2'b00;
      default: return 2'b10;
    endcase
  endfunction

  function automatic int value(input int d);
    return (d == 2) ? 0 : d;
  endfunction

  function automatic bit raw(input int d);
    logic [1:0] hl;
    hl = encode(d);
    return hl[1] ^ hl[0];
  endfunction

  function automatic int random_decision();
    int r;
    r = $unsigned($random(seed_value)) % 8;
    if (r < 3) return 1;
    if (r < 6) return -1;
    if (r < 7) return 0;
    return 2;
  endfunction

  // A random decision that never repeats the previous non-zero one.
  function automatic int free_decision(input int previous);
    int d;
    do d = random_decision();
    while (value(d) != 0 && value(d) == value(previous));
    return d;
  endfunction

  // One clock cycle: A's decision a little after the rising edge (its strobe),
  // B's a little after the falling edge.
  logic [29:0] outputs;

  task automatic step(input int a, input int b);
    @(posedge clk);
    cycle++;
    a_history[cycle] = a;
    #2 {a_hi, a_lo} = encode(a);
    @(negedge clk);
    b_history[cycle] = b;
    #2 {b_hi, b_lo} = encode(b);
    // Reduction XOR in place of $isunknown, which misreads known vectors in Icarus here.
    outputs = {sel_in, cal_a, cal_b, cal_pol, trim_a, trim_b, code,
               code_valid, rnd_bit, rnd_valid, cal_done, escape};
    if ((^outputs) === 1'bx) unknown_outputs++;
    check((^outputs) !== 1'bx, $sformatf("an output is unknown: %b", outputs));
    check(!cal_b && !cal_pol, "cal_b or cal_pol asserted");
  endtask

  // CONVERT FRAMES
  int last_code;
  int d [1:8];

  function automatic int expected_code();
    int total = 256;
    for (int k = 1; k <= 8; k++) total += value(d[k]) * (1 << (8 - k));
    return total;
  endfunction

  task automatic convert_frame(input int d1, d2, d3, d4, d5, d6, d7, d8);
    int expected;
    d[1] = d1; d[2] = d2; d[3] = d3; d[4] = d4;
    d[5] = d5; d[6] = d6; d[7] = d7; d[8] = d8;
    expected = expected_code();
    for (int k = 0; k < 10; k++) begin
      // The spare cycles carry repeats on purpose, which only generate mode treats as an escape.
      if (k >= 1 && k <= 4) step(d[2 * k - 1], d[2 * k]);
      else step(1, 1);
      check(sel_in == (k == 0), $sformatf("sel_in %0b in frame cycle %0d", sel_in, k));
      check(code_valid == (k == 5), $sformatf("code_valid %0b in frame cycle %0d", code_valid, k));
      check(!cal_a && !escape && !rnd_valid, "cal_a, escape or rnd_valid in convert mode");
      if (k == 5) begin
        check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
        last_code = expected;
      end else begin
        check(code == last_code, $sformatf("code %0d not held at %0d", code, last_code));
      end
    end
  endtask

  // GENERATE MODE REFERENCE
  // A segment runs from one seed or reseed to the next. Its raw bits start
  // with A's decision in the cycle after the seed cycle.
  bit segment_raw [$];
  bit segment_out [$];
  int segment_start = -1;
  int emitted_total = 0;
  int segments = 0;
  bit reference [$];   // static, because Icarus crashes on automatic queues

  `include "parity_reference.svh"

  task automatic close_segment(input int last_cycle);
    int count;
    if (segment_start < 0) return;
    count = parity_reference(last_cycle);
    check(segment_out.size() == count,
          $sformatf("segment from cycle %0d gave %0d bits, expected %0d",
                    segment_start, segment_out.size(), count));
    for (int i = 0; i < segment_out.size() && i < reference.size(); i++)
      check(segment_out[i] == reference[i], $sformatf("random bit %0d of segment from cycle %0d", i, segment_start));
    emitted_total += segment_out.size();
    segments++;
    segment_raw.delete();
    segment_out.delete();
    segment_start = -1;
  endtask

  // One generate-mode cycle with its expected seed and escape flags.
  task automatic generate_step(input int a, input int b, input bit expect_seed, input bit expect_escape);
    step(a, b);
    check(sel_in == expect_seed, $sformatf("sel_in %0b, expected %0b", sel_in, expect_seed));
    check(cal_a == expect_escape, $sformatf("cal_a %0b, expected %0b", cal_a, expect_escape));
    check(escape == expect_escape, $sformatf("escape %0b, expected %0b", escape, expect_escape));
    check(!code_valid, "code_valid in generate mode");
    if (expect_seed || expect_escape) begin
      check(!rnd_valid, "rnd_valid in a seed cycle");
      close_segment(cycle - 1);
      segment_start = cycle;
    end else begin
      if (rnd_valid) segment_out.push_back(rnd_bit);
      segment_raw.push_back(raw(a));
      segment_raw.push_back(raw(b));
    end
  endtask

  // Free-running generate cycles with no repeated non-zero decision.
  int previous = 0;

  task automatic generate_free(input int count);
    int a, b;
    repeat (count) begin
      a = free_decision(previous);
      b = free_decision(a);
      previous = b;
      generate_step(a, b, 1'b0, 1'b0);
    end
  endtask

  // SEQUENCE
  int first_valid;

  initial begin
    #5 rst_n = 1'b0;

    // Reset
    repeat (3) step(0, 0);
    check(trim_a == 6'd32 && trim_b == 6'd32 && !cal_done, "trim or cal_done reset value");
    check(!sel_in && !code_valid && !rnd_valid && !escape && !cal_a, "flags during reset");
    check(code == 9'd256, "code reset value");
    last_code = 256;

    // The trim load at release forestalls the start-up calibration, as in the
    // transistor benches, so the sequencer runs on its own from the first edge.
    trim_in   = {6'd32, 6'd32};
    trim_load = 1'b1;
    rst_n     = 1'b1;

    // Convert mode
    convert_frame(1, 1, 1, 1, 1, 1, 1, 1);
    trim_load = 1'b0;
    trim_in   = '0;
    convert_frame(-1, -1, -1, -1, -1, -1, -1, -1);
    convert_frame(0, 0, 0, 0, 0, 0, 0, 0);
    convert_frame(1, -1, 1, -1, 1, -1, 1, -1);
    convert_frame(-1, 1, 0, 1, -1, 0, 0, 1);
    convert_frame(2, 2, 1, 2, -1, 2, 0, -1);
    convert_frame(0, 0, 0, 0, 0, 0, 0, 1);
    convert_frame(0, 1, -1, 1, 0, 0, 1, 0);
    for (int f = 0; f < 20; f++)
      convert_frame(random_decision(), random_decision(), random_decision(), random_decision(),
                    random_decision(), random_decision(), random_decision(), random_decision());
    check(cal_done && trim_a == 6'd32 && trim_b == 6'd32, "cal_done or trims after the load at release");

    // Entering generate mode halfway through a frame gives no code
    for (int k = 0; k < 4; k++) step(1, 1);
    mode = 1'b1;

    // Input seed; the repeats in the seed cycle and the cycle before it
    // come from the old residue and must be ignored.
    generate_step(1, 1, 1'b1, 1'b0);
    first_valid = -1;
    for (int k = 0; k < 9 + 16 * 4; k++) begin
      generate_free(1);
      if (rnd_valid && first_valid < 0) first_valid = cycle - segment_start;
    end
    check(first_valid == 26, $sformatf("first random bit %0d cycles after the seed, expected 26", first_valid));

    // Repeat within a pair
    generate_step(1, 0, 1'b0, 1'b0);
    generate_step(1, 1, 1'b0, 1'b0);
    generate_step(-1, -1, 1'b0, 1'b1);   // reseed cycle, repeats ignored
    // After a reseed, A's first decision is not trusted
    generate_step(1, 1, 1'b0, 1'b0);
    generate_step(0, -1, 1'b0, 1'b0);
    previous = -1;
    generate_free(9 + 16 * 2);

    // Repeat across a pair boundary (B then A)
    generate_step(1, -1, 1'b0, 1'b0);
    generate_step(-1, 1, 1'b0, 1'b0);
    generate_step(0, 0, 1'b0, 1'b1);
    previous = 0;
    generate_free(5);

    // Escape during the discard window, B then A
    generate_step(0, 1, 1'b0, 1'b0);
    generate_step(1, 0, 1'b0, 1'b0);
    generate_step(0, 0, 1'b0, 1'b1);
    previous = 0;
    generate_free(9 + 16 * 3 + 3);

    // Back to convert mode
    mode = 1'b0;
    close_segment(cycle);
    convert_frame(1, 0, -1, 1, 1, -1, 0, 1);

    // Input seed followed straight away by a repeat
    mode = 1'b1;
    generate_step(0, 0, 1'b1, 1'b0);
    generate_step(-1, -1, 1'b0, 1'b0);
    generate_step(0, 1, 1'b0, 1'b1);
    previous = 0;
    generate_free(9 + 16 * 2);
    close_segment(cycle);
    check(segments == 6, $sformatf("%0d generate segments checked, expected 6", segments));
    check(emitted_total >= 64, $sformatf("only %0d random bits checked", emitted_total));

    // Trim load
    mode = 1'b0;
    step(0, 0);
    trim_in = {6'd17, 6'd45};
    trim_load = 1'b1;
    step(0, 0);
    trim_load = 1'b0;
    trim_in = '0;
    step(0, 0);
    check(trim_a == 6'd45 && trim_b == 6'd17, $sformatf("trim %0d %0d after load", trim_a, trim_b));
    check(cal_done, "cal_done after trim_load");

    // Reset in the middle of operation
    rst_n = 1'b0;
    #1 check(trim_a == 6'd32 && trim_b == 6'd32 && !cal_done && !sel_in, "asynchronous reset");

    $display("unit_failures = %0d", failed);
    $display("unit_unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "troca_ctrl_tb failed");
    $finish;
  end

endmodule
