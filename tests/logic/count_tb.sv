`timescale 1ns / 1ps

// Search count against the true number of VCO/4 edges, sampled at 997 phases of a 2 ns clock
module count_tb;

  logic       clock = 1'b0;
  logic       clear = 1'b0;
  logic [1:0] count = 2'd0;
  logic       q0, q1;
  logic [7:0] rise_count, fall_count;
  int         edges = 0;

  search_count extension (.q1, .clear, .rise_count, .fall_count);

  always #1 clock = ~clock;

  always @(posedge clock or posedge clear) begin
    if (clear) count <= 2'd0;
    else count <= count + 2'd1;
  end
  always @(posedge clock or posedge clear) begin
    if (clear) edges <= 0;
    else edges <= edges + 1;
  end
  assign #0.3 q0 = count[0];
  assign #0.5 q1 = count[1];

  int low = 0, high = 0, error;
  logic [9:0] total;

  initial begin
    for (int k = 0; k < 997; k++) begin
      #0.9 clear = 1'b1;
      #3.1 clear = 1'b0;
      #(200 + 0.137 * k);
      total = {q1 ? fall_count : rise_count, q1, q0};
      error = int'(total) - edges;
      if (error < low) low = error;
      if (error > high) high = error;
    end
    $display("count_error_low = %0d", low);
    $display("count_error_high = %0d", high);
    $finish;
  end

endmodule
