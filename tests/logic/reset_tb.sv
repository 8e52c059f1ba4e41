`timescale 1ns / 1ps

// Reset test: every output of convclock_logic must be 0 or 1 from the first reference edge
// in reset until 40 cycles after it is released, with the clocks and flags running from an
// unknown start.
module reset_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [1:0]  reg_address = 2'd3;
  logic [31:0] reg_write_data = 32'd0;
  logic [31:0] reg_read_data;
  logic        lo = 1'b0;
  logic        hi = 1'b1;
  logic        lockwin = 1'b1;
  logic        q0 = 1'b0;
  logic        q1 = 1'b0;
  logic        bias_en, pump_en, preset, count_clear, slow;
  logic [3:0]  band, p;
  logic        locked, loss, range_error;

  convclock_logic dut (.*);

  always #5 clk_ref = ~clk_ref;
  always #4.1 clk_div = ~clk_div;

  logic [49:0] outputs;
  assign outputs = {reg_read_data, bias_en, pump_en, preset, count_clear, band, slow, p,
                    locked, loss, range_error};

  logic [49:0] unknown = '0;
  bit checking = 1'b0;

  always @(negedge clk_ref) begin
    if (checking) begin
      for (int k = 0; k < 50; k++) begin
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
      end
    end
  end

  initial begin
    // a few cycles with no reset leave every flop unknown
    repeat (3) @(posedge clk_ref);
    #2 rst_n = 1'b0;
    @(posedge clk_ref);
    checking = 1'b1;
    repeat (10) @(posedge clk_ref);
    #2 rst_n = 1'b1;
    repeat (40) @(posedge clk_ref);
    @(negedge clk_ref);
    checking = 1'b0;
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
