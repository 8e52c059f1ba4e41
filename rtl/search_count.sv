`timescale 1ns / 1ps

// Extension of the searchcnt cell's 2-bit count, clocked by the cell's q1 output.
// The cell counts VCO/4 edges as q1 q0, and q1 rises at every count 2 mod 4. rise_count counts
// those rises and fall_count copies it on each fall, so one of the two has been still for two
// VCO/4 periods or more whenever clk_ref samples them: the total since clear is
// {rise_count, q1, q0} while the cell reads 0 or 1 and {fall_count, q1, q0} while it reads 2 or 3.
module search_count #(
    parameter int WIDTH = 8
) (
    input  logic             q1,
    input  logic             clear,
    output logic [WIDTH-1:0] rise_count,
    output logic [WIDTH-1:0] fall_count
);

  always_ff @(posedge q1 or posedge clear) begin
    if (clear) rise_count <= '0;
    else       rise_count <= rise_count + 1'b1;
  end

  always_ff @(negedge q1 or posedge clear) begin
    if (clear) fall_count <= '0;
    else       fall_count <= rise_count;
  end

endmodule
