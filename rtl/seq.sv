`timescale 1ns / 1ps

// Start-up sequencer. After the bias has settled it finds the band by a binary search with the
// pump gated, the preset holding vtune at vmid and the modulator held at N = 20: each trial
// band gets a settling time, then the searchcnt cell counts VCO/4 edges for 128 reference
// cycles against the word times 32. The nearer of the last band above and the last band below
// the target is kept and given a settling time, the loop is closed, and after the lock time an
// end band that still sees its comparator flags a range error. From then on the drift tracker
// may step the band. search_start is high in the cycle whose edge starts a search, after the
// bias wait or on restart, so the register block can keep the word that the search was made for.
module seq #(
    parameter int BIAS_CYCLES   = 200,
    parameter int SETTLE_CYCLES = 40,
    parameter int COUNT_CYCLES  = 128,
    parameter int LOCK_CYCLES   = 600
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        restart,
    input  logic        override_en,
    input  logic [3:0]  override_band,
    input  logic [24:0] word,

    // searchcnt cell and its extension
    input  logic        q0,
    input  logic        q1,
    input  logic [7:0]  rise_count,
    input  logic [7:0]  fall_count,
    output logic        count_clear,

    // comparators, synchronised
    input  logic        lo,
    input  logic        hi,

    // tracker requests
    input  logic        step_faster,
    input  logic        step_slower,

    output logic        bias_en,
    output logic        pump_en,
    output logic        preset,
    output logic        mash_run,
    output logic        slow,
    output logic        tracking,
    output logic        loop_closed,
    output logic [3:0]  band,
    output logic        range_error,
    output logic [9:0]  last_count,
    output logic [2:0]  state_code,
    output logic        search_start
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    BIAS   = 3'd1,
    SETTLE = 3'd2,
    COUNT  = 3'd3,
    SAMPLE = 3'd4,
    DECIDE = 3'd5,
    CLOSE  = 3'd6,
    RUN    = 3'd7
  } state_t;

  state_t state;
  logic [9:0] timer;
  logic [1:0] bit_index;
  logic       last_trial;
  logic [3:0] code;
  logic       fast_valid, slow_valid;
  logic [9:0] fast_count, slow_count;

  // snapshot of the running count, two stages for metastability
  logic [9:0] snap_raw, snap;
  logic [1:0] sample_wait;
  logic [10:0] target;

  assign target = {1'b0, word[24:15]} + 11'(word[14]);
  assign state_code = state;

  // nearest of two, signed distances in counts
  logic signed [11:0] fast_error, slow_error;
  assign fast_error = $signed({2'b00, fast_count}) - $signed({1'b0, target});
  assign slow_error = $signed({1'b0, target}) - $signed({2'b00, slow_count});

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      bit_index   <= 2'd3;
      last_trial  <= 1'b0;
      code        <= 4'd0;
      band        <= 4'd8;
      fast_valid  <= 1'b0;
      slow_valid  <= 1'b0;
      fast_count  <= '0;
      slow_count  <= '0;
      snap_raw    <= '0;
      snap        <= '0;
      sample_wait <= '0;
      last_count  <= '0;
      count_clear <= 1'b1;
      bias_en     <= 1'b0;
      pump_en     <= 1'b0;
      preset      <= 1'b1;
      mash_run    <= 1'b0;
      slow        <= 1'b0;
      range_error <= 1'b0;
    end else if (!enable) begin
      state       <= IDLE;
      count_clear <= 1'b1;
      bias_en     <= 1'b0;
      pump_en     <= 1'b0;
      preset      <= 1'b1;
      mash_run    <= 1'b0;
      slow        <= 1'b0;
    end else if (restart && state != IDLE && state != BIAS) begin
      // a large word change searches again, the bias is already up
      bias_en     <= 1'b1;
      state       <= SETTLE;
      timer       <= '0;
      bit_index   <= 2'd3;
      last_trial  <= 1'b0;
      code        <= 4'd0;
      band        <= 4'd8;
      fast_valid  <= 1'b0;
      slow_valid  <= 1'b0;
      count_clear <= 1'b1;
      pump_en     <= 1'b0;
      preset      <= 1'b1;
      mash_run    <= 1'b0;
      slow        <= 1'b0;
      range_error <= 1'b0;
    end else begin
      // The bias is asked for on every enabled edge and not only on leaving IDLE, so a
      // bias_en flop that leaves reset an edge after the state flops still comes up.
      bias_en <= 1'b1;

      case (state)
        IDLE: begin
          timer <= '0;
          state <= BIAS;
        end

        BIAS: begin
          timer <= timer + 1'b1;
          if (timer == 10'(BIAS_CYCLES - 1)) begin
            timer      <= '0;
            bit_index  <= 2'd3;
            last_trial <= 1'b0;
            code       <= 4'd0;
            band       <= 4'd8;
            fast_valid <= 1'b0;
            slow_valid <= 1'b0;
            state      <= SETTLE;
          end
        end

        SETTLE: begin
          timer <= timer + 1'b1;
          if (override_en) begin
            band  <= override_band;
            state <= CLOSE;
            timer <= '0;
          end else if (timer == 10'(SETTLE_CYCLES - 1)) begin
            timer       <= '0;
            count_clear <= 1'b0;
            state       <= COUNT;
          end
        end

        // the last edge of the window samples the count; the stable half of the extension
        // is picked by q1
        COUNT: begin
          timer <= timer + 1'b1;
          if (timer == 10'(COUNT_CYCLES - 1)) begin
            timer       <= '0;
            snap_raw    <= {q1 ? fall_count : rise_count, q1, q0};
            sample_wait <= '0;
            state       <= SAMPLE;
          end
        end

        SAMPLE: begin
          sample_wait <= sample_wait + 1'b1;
          if (sample_wait == 2'd0) begin
            snap        <= snap_raw;
            count_clear <= 1'b1;
          end
          if (sample_wait == 2'd1) state <= DECIDE;
        end

        DECIDE: begin
          last_count <= snap;
          timer      <= '0;
          if (last_trial) begin
            // band 0 was measured last because no trial reached the target
            fast_valid <= 1'b1;
            fast_count <= snap;
            band       <= (slow_valid && ($signed({2'b00, snap}) - $signed({1'b0, target})) > slow_error)
                          ? code + 4'd1 : code;
            state      <= CLOSE;
          end else begin
            if ({1'b0, snap} >= target) begin
              code       <= band;
              fast_valid <= 1'b1;
              fast_count <= snap;
            end else begin
              slow_valid <= 1'b1;
              slow_count <= snap;
            end
            if (bit_index != 2'd0) begin
              bit_index <= bit_index - 2'd1;
              band      <= (({1'b0, snap} >= target) ? band : code) | (4'd1 << (bit_index - 2'd1));
              state     <= SETTLE;
            end else if ({1'b0, snap} >= target) begin
              band  <= (slow_valid && ($signed({2'b00, snap}) - $signed({1'b0, target})) > slow_error)
                       ? band + 4'd1 : band;
              state <= CLOSE;
            end else if (!fast_valid) begin
              last_trial <= 1'b1;
              band       <= 4'd0;
              state      <= SETTLE;
            end else begin
              band  <= ((fast_error > $signed({1'b0, target}) - $signed({2'b00, snap})) ? code + 4'd1 : code);
              state <= CLOSE;
            end
          end
        end

        // The last band change reaches its unit through bankdrv's bypass before the loop
        // closes and slow starts the slewed drivers; closing at once left a unit ramping for
        // tens of us into the lock.
        CLOSE: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE_CYCLES - 1)) begin
            pump_en  <= 1'b1;
            preset   <= 1'b0;
            mash_run <= 1'b1;
            slow     <= 1'b1;
          end
          if (timer == 10'(SETTLE_CYCLES + LOCK_CYCLES - 1)) begin
            timer <= '0;
            if ((band == 4'd0 && hi) || (band == 4'd15 && lo)) range_error <= 1'b1;
            state <= RUN;
          end
        end

        RUN: begin
          if (step_faster) begin
            if (band == 4'd0) range_error <= 1'b1;
            else band <= band - 4'd1;
          end else if (step_slower) begin
            if (band == 4'd15) range_error <= 1'b1;
            else band <= band + 4'd1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // the branches above that enter SETTLE from BIAS or on restart
  assign search_start = enable && ((state == BIAS && timer == 10'(BIAS_CYCLES - 1)) ||
                                   (restart && state != IDLE && state != BIAS));

  assign tracking    = (state == RUN);
  assign loop_closed = (state == CLOSE && pump_en) || (state == RUN);

endmodule
