`timescale 1ns / 1ps

// Drift tracker. Once the loop runs, a comparator that has held for HOLD_CYCLES reference
// cycles steps the bank by one unit toward the window (hi asks for a faster band, lo for a
// slower one). The bank is slewed while slow is high, so the tracker then ignores both
// comparators for the programmed bank step plus SETTLE_CYCLES before it looks again.
module tracker #(
    parameter int HOLD_CYCLES   = 16,
    parameter int SETTLE_CYCLES = 100
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        lo,
    input  logic        hi,
    input  logic [15:0] bank_wait,
    output logic        step_faster,
    output logic        step_slower,
    output logic        waiting
);

  logic [4:0]  held;
  logic [16:0] hold_off;

  assign waiting = (hold_off != '0);

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      held        <= '0;
      hold_off    <= '0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
    end else begin
      step_faster <= 1'b0;
      step_slower <= 1'b0;

      if (!enable) begin
        held     <= '0;
        hold_off <= '0;
      end else if (hold_off != '0) begin
        held     <= '0;
        hold_off <= hold_off - 1'b1;
      end else if (lo == hi) begin
        held <= '0;
      end else if (held == 5'(HOLD_CYCLES - 1)) begin
        held        <= '0;
        hold_off    <= {1'b0, bank_wait} + 17'(SETTLE_CYCLES);
        step_faster <= hi;
        step_slower <= lo;
      end else begin
        held <= held + 1'b1;
      end
    end
  end

endmodule
