`timescale 1ns / 1ps

// Runs mash111 at one word and prints p and n_mash once a cycle, in binary so that X shows.
module tb_mash111;
  parameter bit ODD_LSB = 1'b1;

  logic clk_div = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] word_int;
  logic [19:0] word_frac;
  logic [3:0] p;
  logic signed [3:0] n_mash;

  int unsigned integer_part, fraction, cycles, reset_at;

  mash111 #(.ODD_LSB(ODD_LSB)) dut (.*);

  always #5 clk_div = ~clk_div;

  initial begin
    if (!$value$plusargs("word_int=%d", integer_part) || !$value$plusargs("word_frac=%d", fraction)
        || !$value$plusargs("cycles=%d", cycles)) begin
      $fatal(1, "+word_int, +word_frac and +cycles are needed");
    end
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 0;
    word_int = integer_part[4:0];
    word_frac = fraction[19:0];

    #11 $display("reset %b %b", p, n_mash);
    #1 rst_n = 1'b1;

    // one line a cycle, sampled mid-cycle
    for (int k = 1; k <= cycles; k++) begin
      @(negedge clk_div);
      $display("cycle %b %b", p, n_mash);
      // a second reset between edges, released before the next rising edge
      if (k == reset_at) begin
        #1 rst_n = 1'b0;
        #1 $display("reset %b %b", p, n_mash);
        #1 rst_n = 1'b1;
      end
    end
    $finish;
  end
endmodule
