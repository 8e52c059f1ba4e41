`timescale 1ns / 1ps

// Reset released at several phases against clk_ref, with one flop group an edge late
module tb_reset_release;

  localparam int WATCH_CYCLES = 400;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [1:0]  reg_address = 2'd3;
  logic [31:0] reg_write_data = 32'd0;
  logic [31:0] reg_read_data;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic        lockwin = 1'b1;
  logic        q0 = 1'b0;
  logic        q1 = 1'b0;
  logic        bias_en, pump_en, preset, count_clear, slow;
  logic [3:0]  band, p;
  logic        locked, loss, range_error;

  convclock_logic dut (.*);

  // rising edges of clk_ref at multiples of 10 ns
  initial begin
    #5;
    forever #5 clk_ref = ~clk_ref;
  end
  always #4.1 clk_div = ~clk_div;

  int cycle = 0;
  always @(posedge clk_ref) cycle++;

  // One group leaves reset an edge after the sequencer's own release: it is forced to its reset
  // value until just after that edge, and then keeps it until its next assignment, as a flop does.
  task automatic hold_late(input string group);
    if (group == "bias") force dut.sequencer.bias_en = 1'b0;
    else if (group == "state") force dut.sequencer.state = dut.sequencer.IDLE;
  endtask

  task automatic free_late(input string group);
    if (group == "bias") release dut.sequencer.bias_en;
    else if (group == "state") release dut.sequencer.state;
  endtask

  // edges from the release to an event, -1 if it never came
  function automatic int since(input int event_cycle, input int release_cycle);
    return event_cycle < 0 ? -1 : event_cycle - release_cycle;
  endfunction

  task automatic run(input real phase_ns, input string group);
    int  release_cycle, idle_exit, bias_rise, search, bias_drops;
    bit  asserted_at_once;
    real edge_time;

    // assert between edges: the outputs must reset before the next edge
    @(posedge clk_ref);
    #3 rst_n = 1'b0;
    #1 asserted_at_once = (bias_en === 1'b0 && pump_en === 1'b0 && preset === 1'b1 &&
                           count_clear === 1'b1 && dut.sequencer.state === dut.sequencer.IDLE);
    hold_late(group);
    repeat (4) @(posedge clk_ref);

    // release phase_ns from a rising edge, before it when negative
    edge_time = $realtime + 10.0;
    if (phase_ns < 0) edge_time += 10.0;
    #(edge_time + phase_ns - $realtime);
    rst_n = 1'b1;
    release_cycle = cycle;

    fork
      begin
        do @(posedge clk_ref); while (dut.sequencer.rst_n !== 1'b1);
        #0.1 free_late(group);
      end
    join_none

    idle_exit = -1;
    bias_rise = -1;
    search = -1;
    bias_drops = 0;
    repeat (WATCH_CYCLES) begin
      @(negedge clk_ref);
      if (idle_exit < 0 && dut.sequencer.state !== dut.sequencer.IDLE) idle_exit = cycle;
      if (bias_rise < 0 && bias_en === 1'b1) bias_rise = cycle;
      else if (bias_rise >= 0 && bias_en !== 1'b1) bias_drops++;
      if (search < 0 && count_clear === 1'b0) search = cycle;
    end
    disable fork;
    free_late(group);

    $display("release phase %0.2f group %s: asserted_at_once %0d idle_exit %0d bias_rise %0d search %0d bias_drops %0d",
             phase_ns, group, asserted_at_once, since(idle_exit, release_cycle),
             since(bias_rise, release_cycle), since(search, release_cycle), bias_drops);
  endtask

  // a word written on the given edge after the release, and whether the register took it
  task automatic write_after_release(input int edge_number);
    @(posedge clk_ref);
    #3 rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    #5 rst_n = 1'b1;
    repeat (edge_number - 1) @(posedge clk_ref);
    #5;
    reg_address    = 2'd1;
    reg_write_data = 32'(19 << 20) + 32'h80000;
    reg_write      = 1'b1;
    @(posedge clk_ref);
    #5 reg_write = 1'b0;
    reg_address = 2'd3;
    $display("write on edge %0d: taken %0d", edge_number, dut.registers.word == reg_write_data[24:0]);
  endtask

  real phases [7] = '{-0.15, -0.05, 0.05, 0.15, 2.5, 5.0, 7.5};

  initial begin
    repeat (3) @(posedge clk_ref);
    foreach (phases[k]) run(phases[k], "none");
    foreach (phases[k]) run(phases[k], "bias");
    run(-0.15, "state");
    run(0.15, "state");
    for (int k = 1; k <= 4; k++) write_after_release(k);
    $display("done");
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "tb_reset_release did not finish");
  end

endmodule
