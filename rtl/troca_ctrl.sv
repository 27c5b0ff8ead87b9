// Sequencer, RSD correction and random-bit decimation for the TROCA loop.

`timescale 1ns / 1ps

module troca_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,        // 0 convert, 1 generate
    input  logic       trim_load,
    input  logic [11:0] trim_in,
    input  logic       a_hi,
    input  logic       a_lo,
    input  logic       b_hi,
    input  logic       b_lo,
    output logic       sel_in,
    output logic       cal_a,
    output logic       cal_b,
    output logic       cal_pol,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic [8:0] code,
    output logic       code_valid,
    output logic       rnd_bit,
    output logic       rnd_valid,
    output logic       cal_done,
    output logic       escape
);

  localparam logic [3:0] LastCycle   = 4'd9;   // 10-cycle frame
  localparam logic [3:0] DiscardAge  = 4'd9;   // pairs 0 to 8 after a seed are dropped
  localparam logic [3:0] MaxAge      = 4'd15;

  // STAGE A CAPTURE
  // A decides at the start of p1, so its latch is read in the middle of the cycle.
  logic a_hi_q, a_lo_q;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      a_hi_q <= 1'b0;
      a_lo_q <= 1'b1;
    end else begin
      a_hi_q <= a_hi;
      a_lo_q <= a_lo;
    end

  // DECISIONS
  // The pair handled at a rising edge is A's decision of the ending cycle
  // followed by B's, which was taken at the falling edge before.
  logic a_pos, a_neg, b_pos, b_neg;
  logic signed [2:0] a_value, b_value;
  logic raw_a, raw_b;

  assign a_pos = a_hi_q & a_lo_q;
  assign a_neg = ~a_hi_q & ~a_lo_q;
  assign b_pos = b_hi & b_lo;
  assign b_neg = ~b_hi & ~b_lo;

  assign a_value = a_pos ? 3'sd1 : (a_neg ? -3'sd1 : 3'sd0);
  assign b_value = b_pos ? 3'sd1 : (b_neg ? -3'sd1 : 3'sd0);

  assign raw_a = a_hi_q ^ a_lo_q;
  assign raw_b = b_hi ^ b_lo;

  // MODE AND FRAME
  logic       generating;
  logic [3:0] cycle;
  logic       convert_start, seed, reseed;

  assign convert_start = ~mode & (cycle == LastCycle);
  assign seed          = mode & ~generating;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      generating <= 1'b0;
      cycle      <= LastCycle;
    end else begin
      generating <= mode;
      if (mode || convert_start)
        cycle <= mode ? LastCycle : 4'd0;
      else
        cycle <= cycle + 4'd1;
    end

  // RSD CORRECTION
  // Each pair adds 2 D(odd) + D(even) to four times the running sum, so the
  // weights come out as 128, 64, ..., 1 after the fourth pair.
  logic signed [9:0] sum, sum_next;

  assign sum_next = (cycle == 4'd1 ? 10'sd0 : (sum <<< 2))
                  + 10'(2 * a_value) + 10'(b_value);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum        <= '0;
      code       <= 9'd256;
      code_valid <= 1'b0;
    end else begin
      code_valid <= 1'b0;
      if (!generating && cycle >= 4'd1 && cycle <= 4'd3)
        sum <= sum_next;
      if (!generating && cycle == 4'd4) begin
        code       <= 9'(10'sd256 + sum_next);
        code_valid <= 1'b1;
      end
    end

  // ESCAPE
  // age counts rising edges since the last seed. The pair of age 1 is the
  // first one taken after the seed; A's half of it is only trusted after an
  // input seed, because the reseed forces A's DAC to zero in that phase.
  logic [3:0] age;
  logic       input_seed;
  logic       prev_b_pos, prev_b_neg;
  logic       repeat_in_pair, repeat_across;

  assign repeat_in_pair = (a_pos & b_pos) | (a_neg & b_neg);
  assign repeat_across  = (prev_b_pos & a_pos) | (prev_b_neg & a_neg);

  assign reseed = generating & mode & (
                    (age >= 4'd2 && (repeat_in_pair || repeat_across)) ||
                    (age == 4'd1 && input_seed && repeat_in_pair));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      age        <= '0;
      input_seed <= 1'b0;
      prev_b_pos <= 1'b0;
      prev_b_neg <= 1'b0;
      sel_in     <= 1'b0;
      cal_a      <= 1'b0;
      escape     <= 1'b0;
    end else begin
      prev_b_pos <= b_pos;
      prev_b_neg <= b_neg;
      sel_in     <= convert_start | seed;
      cal_a      <= reseed;
      escape     <= reseed;
      if (seed || reseed) begin
        age        <= '0;
        input_seed <= seed;
      end else if (age != MaxAge) begin
        age <= age + 4'd1;
      end
    end

  // The start-up calibration is the only other user of these controls.
  assign cal_b   = 1'b0;
  assign cal_pol = 1'b0;

  // PARITY DECIMATION
  // Raw bit j of a 32-bit block goes to parity bit j mod 8, so each output
  // bit is the XOR of four raw bits 8 apart. A finished block is shifted out
  // over the next 8 cycles while the following block builds up.
  logic [3:0] pair_index;
  logic [7:0] parity, parity_next;
  logic [7:0] out_bits;
  logic [3:0] out_count;
  logic       collecting;
  logic [2:0] slot;

  assign collecting = generating & mode & ~reseed & (age >= DiscardAge);
  assign slot       = {pair_index[1:0], 1'b0};

  always_comb begin
    parity_next = parity;
    if (pair_index < 4'd4) begin
      parity_next[slot]        = raw_a;
      parity_next[slot + 3'd1] = raw_b;
    end else begin
      parity_next[slot]        = parity[slot] ^ raw_a;
      parity_next[slot + 3'd1] = parity[slot + 3'd1] ^ raw_b;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pair_index <= '0;
      parity     <= '0;
      out_bits   <= '0;
      out_count  <= '0;
      rnd_bit    <= 1'b0;
      rnd_valid  <= 1'b0;
    end else begin
      rnd_valid <= 1'b0;
      if (!collecting) begin
        pair_index <= '0;
        parity     <= '0;
      end else begin
        pair_index <= pair_index + 4'd1;
        parity     <= parity_next;
      end

      if (!(generating && mode) || seed || reseed) begin
        out_count <= '0;
      end else if (collecting && pair_index == 4'd15) begin
        out_bits  <= parity_next;
        out_count <= 4'd8;
      end else if (out_count != 4'd0) begin
        rnd_bit   <= out_bits[0];
        rnd_valid <= 1'b1;
        out_bits  <= out_bits >> 1;
        out_count <= out_count - 4'd1;
      end
    end

  // TRIM
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_a   <= 6'd32;
      trim_b   <= 6'd32;
      cal_done <= 1'b0;
    end else if (trim_load) begin
      trim_a   <= trim_in[5:0];
      trim_b   <= trim_in[11:6];
      cal_done <= 1'b1;
    end

endmodule
