`timescale 1ns / 1fs

// convclock_logic with its clocks and the searchcnt cell as behaviour; the plant in Python
// sets the VCO period, vtune's comparators and the phase window every reference cycle.
module logic_tb;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [1:0]  reg_address = 2'd0;
  logic [31:0] reg_write_data = 32'd0;
  logic [31:0] reg_read_data;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic        lockwin = 1'b0;
  logic        q0, q1;
  logic        bias_en, pump_en, preset, count_clear, slow;
  logic [3:0]  band, p;
  logic        locked, loss, range_error;

  // VCO period in fs, written by the plant
  logic [31:0] vco_period_fs = 32'd500000;
  logic        vco_div4 = 1'b0;
  logic [1:0]  count = 2'd0;

  convclock_logic dut (.*);

  // 100 MHz reference through a 50 ps edge: the flops see it at mid-swing
  always #5 clk_ref = ~clk_ref;

  // VCO/4 from the CML-to-CMOS output
  always #(2.0e-6 * vco_period_fs) vco_div4 = ~vco_div4;

  // searchcnt: 2-bit ripple count of VCO/4 rises, held at 00 by clear
  always @(posedge vco_div4 or posedge count_clear) begin
    if (count_clear) count <= 2'd0;
    else count <= count + 2'd1;
  end
  assign #0.3 q0 = count[0];
  assign #0.5 q1 = count[1];

  // divider output, N = 16 + p VCO periods; p is unknown until the first reset
  always begin
    #(0.5e-6 * vco_period_fs * ($isunknown(p) ? 20 : 16 + p));
    clk_div = ~clk_div;
  end

endmodule
