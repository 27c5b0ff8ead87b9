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

  // While the calibration holds the loop, the frame and the generate state stay
  // at their reset values, so the first frame or seed follows cal_done.
  logic hold;

  assign convert_start = ~mode & (cycle == LastCycle) & ~hold;
  assign seed          = mode & ~generating & ~hold;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      generating <= 1'b0;
      cycle      <= LastCycle;
    end else if (hold) begin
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
      if (!generating && !hold && cycle == 4'd4) begin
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
      escape     <= 1'b0;
    end else begin
      prev_b_pos <= b_pos;
      prev_b_neg <= b_neg;
      sel_in     <= ~hold & (convert_start | seed);
      escape     <= ~hold & reseed;
      if (seed || reseed) begin
        age        <= '0;
        input_seed <= seed;
      end else if (age != MaxAge) begin
        age <= age + 4'd1;
      end
    end

  // PARITY DECIMATION
  // Raw bit j of a 32-bit block goes to parity bit j mod 8, so each output
  // bit is the XOR of four raw bits 8 apart. A finished block is shifted out
  // over the next 8 cycles while the following block builds up. No bit is
  // marked valid before the trims are final.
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
      if (!collecting || hold) begin
        pair_index <= '0;
        parity     <= '0;
      end else begin
        pair_index <= pair_index + 4'd1;
        parity     <= parity_next;
      end

      if (!(generating && mode) || seed || reseed || hold) begin
        out_count <= '0;
      end else if (collecting && pair_index == 4'd15) begin
        out_bits  <= parity_next;
        out_count <= 4'd8;
      end else if (out_count != 4'd0) begin
        rnd_bit   <= out_bits[0];
        rnd_valid <= cal_done;
        out_bits  <= out_bits >> 1;
        out_count <= out_count - 4'd1;
      end
    end

  // START-UP CALIBRATION
  // After the wait, each stage is measured in eight pairs of windows, one window
  // for each arrangement of the same code: the six trial codes of an MSB-first
  // search, then the search's code c and c + 1 once more. A window starts with its
  // trim, cal_pol and cal pulse, and its twelve decisions have all been read eight
  // edges later. The second window of a pair keeps the trim, so it starts after
  // seven cycles while the first window's last decision is still in flight.
  localparam logic [7:0] WaitCycles = 8'd128;
  localparam logic [3:0] LastWindow = 4'd15;
  localparam logic [5:0] MidCode    = 6'd32;
  localparam logic [5:0] TopCode    = 6'd63;

  typedef enum logic [1:0] {CalWait, CalRun, CalDone} cal_state_t;

  cal_state_t cal_state;
  logic [7:0] wait_count;
  logic       stage_b;                  // stage under calibration
  logic [3:0] window;                   // odd windows take arrangement 1
  logic [2:0] step;                     // cycle of the window
  logic [5:0] search, trial;
  logic       any_kept;
  logic signed [13:0] partial, first_value;
  logic signed [13:0] kept_difference, dropped_difference;   // last kept and dropped trials
  logic signed [13:0] repeat_difference;                     // c measured again
  logic signed [13:0] window_value, difference;
  logic signed [15:0] rounding_sum;
  logic       cal_start, window_end, last_of_stage;
  logic [5:0] trial_bit, kept, next_trial, found;

  assign cal_start     = (cal_state == CalWait) && (wait_count == WaitCycles) && !trim_load;
  assign hold          = cal_start || (cal_state == CalRun);
  assign window_end    = (cal_state == CalRun) && (step == (window[0] ? 3'd7 : 3'd6));
  assign last_of_stage = window_end && (window == LastWindow);

  // A's first decision of a window is B's pass on A's residue, and B's twelfth
  // comes half a cycle after A's, so the two stages close the sum differently.
  assign window_value = stage_b ? (partial <<< 2) + 14'(2 * a_value) + 14'(b_value)
                                : (partial <<< 1) + 14'(a_value);
  assign difference   = first_value - window_value;

  // SEARCH
  // The bit under trial is kept while m is still positive at its code. After bit 0,
  // c was last measured by the last kept trial and c + 1 by the last dropped one.
  assign trial_bit = MidCode >> window[3:1];
  assign kept      = (difference > 0) ? trial : search;

  always_comb begin
    if (window < 4'd10)
      next_trial = kept | (trial_bit >> 1);
    else if (window < 4'd12)
      next_trial = kept;
    else
      next_trial = (search == TopCode) ? TopCode : search + 6'd1;
  end

  // ROUNDING
  // Each of c and c + 1 takes the sum of its two measurements, and c + 1 is kept when
  // the two sums add up to more than zero, which puts the null above c + 1/2. When no
  // bit was kept, c is 0 and its one measurement counts twice.
  assign rounding_sum = 16'(any_kept ? kept_difference : repeat_difference) + 16'(repeat_difference)
                      + 16'(dropped_difference) + 16'(difference);
  assign found        = (search != TopCode && rounding_sum > 0) ? search + 6'd1 : search;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_state          <= CalWait;
      wait_count         <= '0;
      stage_b            <= 1'b0;
      window             <= '0;
      step               <= '0;
      search             <= '0;
      trial              <= MidCode;
      any_kept           <= 1'b0;
      partial            <= '0;
      first_value        <= '0;
      kept_difference    <= '0;
      dropped_difference <= '0;
      repeat_difference  <= '0;
      trim_a             <= MidCode;
      trim_b             <= MidCode;
      cal_pol            <= 1'b0;
      cal_a              <= 1'b0;
      cal_done           <= 1'b0;
    end else if (trim_load) begin
      cal_state <= CalDone;
      trim_a    <= trim_in[5:0];
      trim_b    <= trim_in[11:6];
      cal_pol   <= 1'b0;
      cal_a     <= 1'b0;
      cal_done  <= 1'b1;
    end else begin
      cal_a <= (cal_state == CalRun || cal_start) ? 1'b0 : reseed;

      case (cal_state)
        CalWait:
          if (cal_start) begin
            cal_state <= CalRun;
            stage_b   <= 1'b0;
            window    <= '0;
            step      <= '0;
            search    <= '0;
            any_kept  <= 1'b0;
            trial     <= MidCode;
            trim_a    <= MidCode;
            cal_pol   <= 1'b0;
            cal_a     <= 1'b1;
          end else begin
            wait_count <= wait_count + 8'd1;
          end

        CalRun: begin
          step <= window_end ? 3'd0 : step + 3'd1;

          // Residue conversion
          if (step == 3'd1)
            partial <= stage_b ? '0 : 14'(b_value);
          else if (step != 3'd7 && step != 3'd0)
            partial <= (partial <<< 2) + 14'(2 * a_value) + 14'(b_value);

          // The first window of the pair finishes in the second one's first cycle.
          if (window[0] && step == 3'd0)
            first_value <= window_value;

          if (window_end && !window[0]) begin
            window  <= window + 4'd1;
            cal_pol <= 1'b1;
            cal_a   <= !stage_b;
          end else if (window_end && window != LastWindow) begin
            if (window < 4'd12) begin
              search <= kept;
              if (difference > 0) begin
                kept_difference <= difference;
                any_kept        <= 1'b1;
              end else begin
                dropped_difference <= difference;
              end
            end else begin
              repeat_difference <= difference;
            end
            trial   <= next_trial;
            window  <= window + 4'd1;
            cal_pol <= 1'b0;
            cal_a   <= !stage_b;
            if (stage_b) trim_b <= next_trial;
            else         trim_a <= next_trial;
          end else if (last_of_stage && !stage_b) begin
            trim_a   <= found;
            stage_b  <= 1'b1;
            window   <= '0;
            search   <= '0;
            any_kept <= 1'b0;
            trial    <= MidCode;
            trim_b   <= MidCode;
            cal_pol  <= 1'b0;
          end else if (last_of_stage) begin
            trim_b    <= found;
            cal_pol   <= 1'b0;
            cal_done  <= 1'b1;
            cal_state <= CalDone;
          end
        end

        default: ;
      endcase
    end

  // B latches its controls at the rising edge, so its pulse runs from falling
  // edge to falling edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cal_b <= 1'b0;
    else        cal_b <= (cal_state == CalRun) && stage_b && (step == 3'd0) && !trim_load;

endmodule
