`timescale 1ns / 1ps

// MASH 1-1-1 modulator that sets the divider modulus N = word_int + n_mash once per clk_div cycle.
// Three 20-bit accumulators in cascade each add the registered residue of the stage before, so
// only one adder sits between flops; the carries are then aligned and combined as
// z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, which runs from -3 to +4 and leaves the third
// stage's error shaped by (1 - z^-1)^3. The registered output p = N - 16 drives the divider
// directly, and reset clears the accumulators and holds p at 4 (N = 20), the search modulus.
module mash111 #(
    // Forces the fraction's LSB to 1, which gives every word a long cycle and no idle tones
    // at a cost of at most 2^-20 of the reference in frequency.
    parameter bit ODD_LSB = 1'b1
) (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic [4:0]        word_int,
    input  logic [19:0]       word_frac,
    output logic [3:0]        p,
    output logic signed [3:0] n_mash
);

  localparam int W = 20;

  logic [W-1:0] frac;
  logic [W-1:0] acc1, acc2, acc3;
  logic [W:0] sum1, sum2, sum3;
  logic [1:0] c1_d, c2_d, c3_d;
  logic [3:0] n_next;

  assign frac = ODD_LSB ? (word_frac | W'(1)) : word_frac;

  // accumulator cascade
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // error cancellation, modulo 16
  assign n_next = 4'(c1_d[1]) + 4'(c2_d[0]) - 4'(c2_d[1])
                + 4'(sum3[W]) - {2'b00, c3_d[0], 1'b0} + 4'(c3_d[1]);

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= '0;
      acc2   <= '0;
      acc3   <= '0;
      c1_d   <= '0;
      c2_d   <= '0;
      c3_d   <= '0;
      n_mash <= 4'sd0;
      p      <= 4'd4;
    end else begin
      acc1   <= sum1[W-1:0];
      acc2   <= sum2[W-1:0];
      acc3   <= sum3[W-1:0];
      c1_d   <= {c1_d[0], sum1[W]};
      c2_d   <= {c2_d[0], sum2[W]};
      c3_d   <= {c3_d[0], sum3[W]};
      n_mash <= n_next;
      p      <= 4'(word_int - 5'd16 + {n_next[3], n_next});
    end
  end

endmodule
