`timescale 1ns / 1ps

// Word writes at and around the ends of the legal range, and the refused flag's clear
module tb_regs_range;

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] WORD    = 2'd1;
  localparam logic [1:0] STATUS  = 2'd3;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [1:0]  address = 2'd0;
  logic [31:0] write_data = 32'd0;
  logic [31:0] read_data;
  logic        enable, override_en, restart, clear_loss;
  logic [3:0]  override_band;
  logic [24:0] word;
  logic [15:0] bank_wait;

  regs registers (
      .clk_ref, .rst_n, .write, .address, .write_data, .read_data, .enable, .override_en,
      .override_band, .word, .bank_wait, .restart, .clear_loss, .search_start(1'b0), .status(16'hffff));

  always #5 clk_ref = ~clk_ref;

  task automatic put(input logic [1:0] where, input logic [31:0] data, output logic restarted);
    @(negedge clk_ref);
    address    = where;
    write_data = data;
    write      = 1'b1;
    @(negedge clk_ref);
    write     = 1'b0;
    restarted = restart;
  endtask

  task automatic get(input logic [1:0] where, output logic [31:0] data);
    @(negedge clk_ref);
    address = where;
    @(negedge clk_ref);
    data = read_data;
  endtask

  // One write from a flag cleared by CONTROL bit 10, with enable kept high: the word and the
  // flag read back after it, and the flag after a second clear.
  task automatic attempt(input logic [31:0] value);
    logic        restarted, ignored;
    logic [31:0] held, taken, status, cleared;
    put(CONTROL, 32'h401, ignored);
    get(WORD, held);
    put(WORD, value, restarted);
    get(WORD, taken);
    get(STATUS, status);
    put(CONTROL, 32'h401, ignored);
    get(STATUS, cleared);
    $display("write %0d: before %0d after %0d refused %0d restart %0d cleared %0d low_status %0h enable %0d",
             value, held, taken, status[16], restarted, cleared[16], status[15:0], enable);
  endtask

  function automatic logic [31:0] code(real value);
    return 32'($rtoi(value * 1048576.0 + 0.5));
  endfunction

  logic [31:0] status;
  logic        ignored;

  initial begin
    repeat (2) @(posedge clk_ref);
    #2 rst_n = 1'b1;

    // from the reset word 20.0, one write each
    attempt(code(19.0));
    attempt(code(18.9));
    attempt(code(18.999));
    attempt(32'(19 << 20) - 32'd1);
    attempt(code(27.0));
    attempt(32'(28 << 20) - 32'd1);
    attempt(32'(28 << 20));
    attempt(32'(31 << 20) + 32'hfffff);
    attempt(code(20.0));

    // the flag stays set through a legal write until the clear
    put(WORD, code(18.9), ignored);
    put(WORD, code(20.02), ignored);
    get(STATUS, status);
    $display("sticky %0d", status[16]);
    $finish;
  end

endmodule
