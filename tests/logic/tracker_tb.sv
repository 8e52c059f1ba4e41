`timescale 1ns / 1ps

// Tracker wait after a step, with the bank wait from the register block: at its reset value
// and at the largest value written through the register port
module tracker_tb;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [1:0]  address = 2'd2;
  logic [31:0] write_data = 32'd0;
  logic [31:0] read_data;
  logic        enable, override_en, restart, clear_loss;
  logic [3:0]  override_band;
  logic [24:0] word;
  logic [15:0] bank_wait;
  logic        hi = 1'b0;
  logic        step_faster, step_slower, waiting;

  regs registers (
      .clk_ref, .rst_n, .write, .address, .write_data, .read_data, .enable, .override_en,
      .override_band, .word, .bank_wait, .restart, .clear_loss, .search_start(1'b0), .status(16'd0));

  tracker drift_tracker (
      .clk_ref, .rst_n, .enable(1'b1), .lo(1'b0), .hi, .bank_wait, .step_faster, .step_slower,
      .waiting);

  always #5 clk_ref = ~clk_ref;

  // cycles from a step to the end of its wait
  task automatic wait_after_step(output int cycles);
    hi = 1'b1;
    do @(negedge clk_ref); while (!step_faster);
    cycles = 0;
    while (waiting) begin
      @(negedge clk_ref);
      cycles++;
    end
    hi = 1'b0;
  endtask

  int reset_wait, longest_wait, reset_read;

  initial begin
    repeat (3) @(posedge clk_ref);
    #2 rst_n = 1'b1;
    @(negedge clk_ref);
    repeat (2) @(negedge clk_ref);
    reset_read = read_data;
    wait_after_step(reset_wait);

    @(negedge clk_ref);
    write_data = 32'hffff_ffff;
    write = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
    wait_after_step(longest_wait);

    $display("bank_wait_read = %0d", reset_read);
    $display("wait_reset_cycles = %0d", reset_wait);
    $display("wait_longest_cycles = %0d", longest_wait);
    $finish;
  end

endmodule
