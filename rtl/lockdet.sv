`timescale 1ns / 1ps

// Lock detector. A reference cycle is good when the lockwin cell saw the up-minus-down width
// inside its window and both comparators are low. Lock is declared after GOOD_CYCLES good
// cycles in a row and lost after BAD_CYCLES cycles in a row outside the window. A comparator
// alone never drops lock, because a tracker step moves vtune through the window edge.
module lockdet #(
    parameter int GOOD_CYCLES = 64,
    parameter int BAD_CYCLES  = 4
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic outside,
    input  logic lo,
    input  logic hi,
    input  logic clear_loss,
    output logic locked,
    output logic loss
);

  logic [6:0] good_run;
  logic [2:0] bad_run;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      good_run <= '0;
      bad_run  <= '0;
      locked   <= 1'b0;
      loss     <= 1'b0;
    end else begin
      if (clear_loss) loss <= 1'b0;

      if (!enable) begin
        good_run <= '0;
        bad_run  <= '0;
        locked   <= 1'b0;
      end else if (!locked) begin
        bad_run <= '0;
        if (outside || lo || hi) good_run <= '0;
        else if (good_run == 7'(GOOD_CYCLES - 1)) locked <= 1'b1;
        else good_run <= good_run + 1'b1;
      end else begin
        good_run <= '0;
        if (!outside) bad_run <= '0;
        else if (bad_run == 3'(BAD_CYCLES - 1)) begin
          bad_run <= '0;
          locked  <= 1'b0;
          loss    <= 1'b1;
        end else bad_run <= bad_run + 1'b1;
      end
    end
  end

endmodule
