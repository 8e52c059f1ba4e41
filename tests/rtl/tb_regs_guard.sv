`timescale 1ns / 1ps

// The register block's word guard with the sequencer that starts its searches
module tb_regs_guard;

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] WORD    = 2'd1;
  localparam int         GAP     = 500;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        write = 1'b0;
  logic [1:0]  address = 2'd0;
  logic [31:0] write_data = 32'd0;
  logic [31:0] read_data;
  logic        enable, override_en, restart, clear_loss, search_start, count_clear;
  logic [3:0]  override_band, band;
  logic [24:0] word;
  logic [15:0] bank_wait;
  logic        bias_en, pump_en, preset, mash_run, slow, tracking, loop_closed, range_error;
  logic [9:0]  last_count;
  logic [2:0]  state_code;

  regs registers (
      .clk_ref, .rst_n, .write, .address, .write_data, .read_data, .enable, .override_en,
      .override_band, .word, .bank_wait, .restart, .clear_loss, .search_start, .status(16'd0));

  // no VCO: every trial counts 0, so each search runs all five windows
  seq sequencer (
      .clk_ref, .rst_n, .enable, .restart, .override_en, .override_band, .word,
      .q0(1'b0), .q1(1'b0), .rise_count(8'd0), .fall_count(8'd0), .count_clear,
      .lo(1'b0), .hi(1'b0), .step_faster(1'b0), .step_slower(1'b0),
      .bias_en, .pump_en, .preset, .mash_run, .slow, .tracking, .loop_closed,
      .band, .range_error, .last_count, .state_code, .search_start);

  always #5 clk_ref = ~clk_ref;

  function automatic logic [31:0] code(real value);
    return 32'($rtoi(value * 1048576.0 + 0.5));
  endfunction

  // one write, and whether it raised restart on its edge
  task automatic put(input logic [1:0] where, input logic [31:0] data, output logic restarted);
    @(negedge clk_ref);
    address    = where;
    write_data = data;
    write      = 1'b1;
    @(negedge clk_ref);
    write     = 1'b0;
    restarted = restart;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk_ref);
  endtask

  // around the searched word: one LSB short of 0.05 on either side, then smaller
  logic [31:0] near_steps [6] = '{32'd52428, -32'sd52428, 32'd52428, 32'd0, -32'sd26214, 32'd26214};

  string walk;
  logic  restarted;
  logic [31:0] base, near, far, same_edge;
  int    small_restarts;

  initial begin
    repeat (3) @(posedge clk_ref);
    #2 rst_n = 1'b1;

    // firmware writes 19.60 in the bias wait; the search after it is made for 19.60
    put(WORD, code(19.60), restarted);
    do @(negedge clk_ref); while (!search_start);
    @(negedge clk_ref);
    $display("bias_searched = %0d", registers.searched_word);
    idle(GAP);

    // seven writes of +0.04
    walk = "";
    for (int k = 1; k <= 7; k++) begin
      put(WORD, code(19.60 + 0.04 * k), restarted);
      walk = {walk, k > 1 ? "," : "", restarted ? "1" : "0"};
      idle(GAP);
    end
    $display("walk_restarts = %s", walk);
    $display("walk_searched = %0d", registers.searched_word);

    // writes within 0.05 of the searched word, 0.1 apart from one another
    base = registers.searched_word;
    small_restarts = 0;
    foreach (near_steps[k]) begin
      put(WORD, base + near_steps[k], restarted);
      small_restarts += restarted;
      idle(20);
    end
    $display("small_writes = %0d", $size(near_steps));
    $display("small_restarts = %0d", small_restarts);
    put(WORD, base + 32'd52429, restarted);
    $display("large_step_restart = %0d", restarted);
    idle(GAP);

    // a control restart takes the word written since the last search
    base = registers.searched_word;
    near = base + code(0.04);
    put(WORD, near, restarted);
    $display("control_near_restart = %0d", restarted);
    put(CONTROL, 32'h181, restarted);
    idle(5);
    $display("control_searched_is_near = %0d", registers.searched_word == near[24:0]);
    put(WORD, near + code(0.04), restarted);
    $display("control_after_restart = %0d", restarted);
    idle(GAP);

    // enable low: the search after enable rises takes the word written on its first edge
    put(CONTROL, 32'h080, restarted);
    far = code(20.20);
    put(WORD, far, restarted);
    put(CONTROL, 32'h081, restarted);
    same_edge = far + code(0.03);
    do @(negedge clk_ref); while (!search_start);
    address    = WORD;
    write_data = same_edge;
    write      = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
    idle(5);
    $display("enable_searched_is_same_edge = %0d", registers.searched_word == same_edge[24:0]);
    put(WORD, same_edge + code(0.04), restarted);
    $display("enable_after_restart = %0d", restarted);
    $finish;
  end

  initial begin
    #2_000_000;
    $fatal(1, "tb_regs_guard did not finish");
  end

endmodule
