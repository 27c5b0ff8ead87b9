// Real-number model of the TROCA loop: two 1.5-bit flip-around stages and their comparators.

`timescale 1ns / 1ps

module troca_model (
    input  logic       clk,
    input  real        vin,         // differential input at the MDAC pins, V
    input  logic       sel_in,
    input  logic       cal_a,
    input  logic       cal_b,
    input  logic       cal_pol,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    output logic       a_hi,
    output logic       a_lo,
    output logic       b_hi,
    output logic       b_lo
);

  // PARAMETERS
  // Index 0 is stage A and 1 is stage B. Gain, DAC step, offset and the calibration
  // residues are known at two trim codes and taken on the straight line through them.
  real vref;                          // on-chip refp - refn, V
  real swing;                         // differential output limit, V
  int  code_low, code_high;
  real gain_low [2], gain_high [2];   // G, settled
  real step_low [2], step_high [2];   // VD, settled, V
  real vos_low [2], vos_high [2];     // input-referred offset, V
  real settling [2];                  // relative shortfall of the 10 MHz amplify phase
  real noise [2];                     // rms at the output, one amplification, V
  real threshold_hi [2], threshold_lo [2];  // comparator offsets from +-vref/4, V
  real residue_low [2][2], residue_high [2][2];  // calibration output [stage][arrangement], V
  int  seed;

  // Each parameter comes from the command line as +name=value, named with _a or _b for
  // a stage's own; a missing one stops the run rather than leave a zero gain.
  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("ERROR: the model needs +%s=", name);
      $fatal(1);
    end
    return value;
  endfunction

  task automatic load_parameters();
    string stage_name [2] = '{"a", "b"};
    vref      = required("vref");
    swing     = required("swing");
    code_low  = int'(required("code_low"));
    code_high = int'(required("code_high"));
    seed      = int'(required("seed"));
    for (int stage = 0; stage < 2; stage++) begin
      gain_low[stage]        = required({"gain_low_", stage_name[stage]});
      gain_high[stage]       = required({"gain_high_", stage_name[stage]});
      step_low[stage]        = required({"step_low_", stage_name[stage]});
      step_high[stage]       = required({"step_high_", stage_name[stage]});
      vos_low[stage]         = required({"vos_low_", stage_name[stage]});
      vos_high[stage]        = required({"vos_high_", stage_name[stage]});
      settling[stage]        = required({"settling_", stage_name[stage]});
      noise[stage]           = required({"noise_", stage_name[stage]});
      threshold_hi[stage]    = required({"threshold_hi_", stage_name[stage]});
      threshold_lo[stage]    = required({"threshold_lo_", stage_name[stage]});
      residue_low[stage][0]  = required({"residue_low_0_", stage_name[stage]});
      residue_low[stage][1]  = required({"residue_low_1_", stage_name[stage]});
      residue_high[stage][0] = required({"residue_high_0_", stage_name[stage]});
      residue_high[stage][1] = required({"residue_high_1_", stage_name[stage]});
    end
  endtask

  // STAGE EQUATIONS
  function automatic real at_code(input real low, input real high, input int code);
    return low + (high - low) * real'(code - code_low) / real'(code_high - code_low);
  endfunction

  function automatic real gaussian();
    return real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
  endfunction

  function automatic real limited(input real x);
    return x > swing ? swing : (x < -swing ? -swing : x);
  endfunction

  // out = G(code) (in + vos) - D VD(code) + e_settle + n
  function automatic real amplify(input int stage, input real in, input int d, input int code);
    real gain, step, vos, settled, e_settle, n;
    gain     = at_code(gain_low[stage], gain_high[stage], code);
    step     = at_code(step_low[stage], step_high[stage], code);
    vos      = at_code(vos_low[stage], vos_high[stage], code);
    settled  = gain * (in + vos) - d * step;
    e_settle = -settling[stage] * settled;
    n        = noise[stage] * gaussian();
    return limited(settled + e_settle + n);
  endfunction

  // The calibration sample leaves m Vref plus offset, of either sign by arrangement.
  function automatic real calibrate(input int stage, input logic arrangement, input int code);
    real residue;
    residue = at_code(residue_low[stage][arrangement], residue_high[stage][arrangement], code);
    return limited(residue + noise[stage] * gaussian());
  endfunction

  // Comparators trip at +-vref/4 plus their own offsets.
  function automatic logic [1:0] decide(input int stage, input real in);
    return {in > vref / 4.0 + threshold_hi[stage], in > -vref / 4.0 + threshold_lo[stage]};
  endfunction

  // D = +1 for hi = lo = 1, -1 for hi = lo = 0, 0 otherwise
  function automatic int dac(input logic [1:0] decision);
    return decision == 2'b11 ? 1 : (decision == 2'b00 ? -1 : 0);
  endfunction

  // CONTROL LATCHES
  // Each stage takes sel_in, cal, cal_pol and trim while its own amplify phase is
  // high and holds them while it samples; the latched cal then forces the DAC to
  // zero in the following amplify phase.
  logic       sel_held_a;
  logic [1:0] cal_held, pol_held;
  logic [5:0] trim_held [2];

  // LOOP
  // A samples while clk is low and amplifies while it is high, B the reverse. Each
  // edge ends one stage's sampling: its comparators decide on the sample and its
  // output is the value that the other stage samples half a cycle later.
  real out_a = 0.0;
  real out_b = 0.0;

  always @(posedge clk) begin : stage_a
    real        sample;
    logic [1:0] decision;
    sample   = sel_held_a ? vin : out_b;
    decision = decide(0, sample);
    {a_hi, a_lo} <= decision;
    out_a = cal_held[0] ? calibrate(0, pol_held[0], int'(trim_held[0]))
                        : amplify(0, sample, dac(decision), int'(trim_held[0]));
    cal_held[1]  = cal_b;
    pol_held[1]  = cal_pol;
    trim_held[1] = trim_b;
  end

  always @(negedge clk) begin : stage_b
    real        sample;
    logic [1:0] decision;
    sample   = out_a;
    decision = decide(1, sample);
    {b_hi, b_lo} <= decision;
    out_b = cal_held[1] ? calibrate(1, pol_held[1], int'(trim_held[1]))
                        : amplify(1, sample, dac(decision), int'(trim_held[1]));
    sel_held_a   = sel_in;
    cal_held[0]  = cal_a;
    pol_held[0]  = cal_pol;
    trim_held[0] = trim_a;
  end

  initial begin
    sel_held_a = 1'b0;
    cal_held   = '0;
    pol_held   = '0;
    trim_held[0] = 6'd32;
    trim_held[1] = 6'd32;
    {a_hi, a_lo, b_hi, b_lo} = 4'b0101;
  end

endmodule
