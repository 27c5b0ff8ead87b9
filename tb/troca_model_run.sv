// The controller around the real-number loop model, run as one job from the command line.

`timescale 1ns / 1ps

module troca_model_run;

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

  // ARGUMENTS
  string job, input_file, output_file;
  int    trim_code_a = 32, trim_code_b = 32;
  int    bits = 1 << 20;
  int    samples = 4096, bin = 1031;
  real   amplitude = 0.47, seed_input = 0.1234;

  task automatic argument_error(input string what);
    $display("ERROR: %s", what);
    $fatal(1);
  endtask

  task automatic read_arguments();
    if (!$value$plusargs("job=%s", job)) argument_error("no +job=generate|convert|sine|calibrate");
    if (!$value$plusargs("out=%s", output_file)) argument_error("no +out=FILE");
    void'($value$plusargs("trim_a=%d", trim_code_a));
    void'($value$plusargs("trim_b=%d", trim_code_b));
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("seed_input=%f", seed_input));
    if (job == "convert" && !$value$plusargs("inputs=%s", input_file))
      argument_error("convert needs +inputs=FILE");
  endtask

  // START-UP
  // Reset, then both trim codes through trim_load, as the transistor benches load them.
  // Reset falls after time 0 so that every flop sees its edge, the falling-edge ones too.
  task automatic start();
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    if (job == "calibrate") return;
    @(negedge clk);
    trim_in   = {6'(trim_code_b), 6'(trim_code_a)};
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
  endtask

  // A frame's code is valid in the cycle after its fourth; the input set then is the
  // one that the next frame samples.
  task automatic next_code(output int value);
    do @(negedge clk); while (!code_valid);
    value = int'(code);
  endtask

  // JOBS
  task automatic convert_inputs();
    int  file, count, value, inputs;
    real levels [64];
    file = $fopen(input_file, "r");
    if (file == 0) argument_error({"cannot read ", input_file});
    inputs = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", levels[inputs]);
      if (count == 1 && inputs < 63) inputs++;
      else if (!$feof(file)) argument_error({"garbled line or over 63 inputs in ", input_file});
    end
    $fclose(file);
    if (inputs == 0) argument_error({"no input in ", input_file});

    next_code(value);
    file = $fopen(output_file, "w");
    $fdisplay(file, "codes %0d", inputs);
    for (int k = 0; k < inputs; k++) begin
      vin = levels[k];
      next_code(value);
      $fdisplay(file, "%0d", value);
    end
    $fclose(file);
  endtask

  // Coherent sine: bin and samples share no factor, so every code of the record
  // sits at its own phase.
  task automatic convert_sine();
    int file, value;
    next_code(value);
    file = $fopen(output_file, "w");
    $fdisplay(file, "codes %0d", samples);
    for (int k = 0; k < samples; k++) begin
      vin = amplitude * $sin(2.0 * 3.141592653589793 * bin * k / samples);
      next_code(value);
      $fdisplay(file, "%0d", value);
    end
    $fclose(file);
  endtask

  // The input seeds the loop once at the mode change; each decimated bit then takes
  // four raw bits, so 2^20 bits take about 2^21 cycles. Every escape restarts the
  // collection after a discard, and a loop that escapes often takes many times
  // longer, so the cycles are bounded at 32 a bit.
  task automatic generate_bits();
    int file, taken, cycles, escapes;
    string line;
    vin = seed_input;
    @(negedge clk);
    mode = 1'b1;
    file = $fopen(output_file, "w");
    $fdisplay(file, "bits %0d", bits);
    taken = 0;
    cycles = 0;
    escapes = 0;
    line = "";
    while (taken < bits) begin
      @(negedge clk);
      cycles++;
      if (escape) escapes++;
      if (rnd_valid) begin
        line = {line, rnd_bit ? "1" : "0"};
        taken++;
        if (line.len() == 64 || taken == bits) begin
          $fdisplay(file, "%s", line);
          line = "";
        end
      end
      if (cycles > 32 * bits) begin
        $fclose(file);
        argument_error($sformatf("only %0d bits after %0d cycles", taken, cycles));
      end
    end
    $fclose(file);
    $display("generate: %0d bits in %0d cycles, %0d escapes", bits, cycles, escapes);
  endtask

  // The start-up calibration from reset release, counted in rising edges up to the one
  // that raises cal_done.
  task automatic calibrate();
    int file, cycles;
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles > 1000) argument_error("no cal_done after 1000 cycles");
    end
    file = $fopen(output_file, "w");
    $fdisplay(file, "cal_cycles %0d", cycles);
    $fdisplay(file, "trim_a %0d", trim_a);
    $fdisplay(file, "trim_b %0d", trim_b);
    $fclose(file);
  endtask

  initial begin
    read_arguments();
    model.load_parameters();
    start();
    // Icarus does not compare strings in a case statement.
    if (job == "generate") generate_bits();
    else if (job == "convert") convert_inputs();
    else if (job == "sine") convert_sine();
    else if (job == "calibrate") calibrate();
    else argument_error({"unknown job ", job});
    $finish;
  end

endmodule
