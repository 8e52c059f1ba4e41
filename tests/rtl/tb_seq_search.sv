`timescale 1ns / 1fs

// The sequencer's band search against VCO/4 counts of a table of band frequencies
module tb_seq_search;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [24:0] word;
  logic        vco4 = 1'b0;
  logic [1:0]  count = 2'd0;
  logic        q0, q1, count_clear;
  logic [7:0]  rise_count, fall_count;
  logic        bias_en, pump_en, preset, mash_run, slow, tracking, loop_closed, range_error;
  logic [3:0]  band;
  logic [9:0]  last_count;
  logic [2:0]  state_code;
  int          cycles = 0;

  seq sequencer (
      .clk_ref, .rst_n, .enable(1'b1), .restart(1'b0), .override_en(1'b0),
      .override_band(4'd0), .word, .q0, .q1, .rise_count, .fall_count, .count_clear,
      .lo(1'b0), .hi(1'b0), .step_faster(1'b0), .step_slower(1'b0),
      .bias_en, .pump_en, .preset, .mash_run, .slow, .tracking, .loop_closed,
      .band, .range_error, .last_count, .state_code, .search_start());

  search_count extension (.q1, .clear(count_clear), .rise_count, .fall_count);

  always #5 clk_ref = ~clk_ref;
  real         half_ns [16];
  logic        running = 1'b0;

  always @(posedge running) forever #(half_ns[band]) vco4 = ~vco4;

  always @(posedge vco4 or posedge count_clear) begin
    if (count_clear) count <= 2'd0;
    else count <= count + 2'd1;
  end
  assign q0 = count[0];
  assign q1 = count[1];

  int          picked_at = -1;
  logic [3:0]  picked;

  // after the pick the band must hold with slow low until the loop closes
  always @(posedge clk_ref) begin
    if (rst_n) cycles <= cycles + 1;
    if (state_code == 3'd5) $display("trial %0d %0d", band, sequencer.snap);
    if (state_code == 3'd6 && picked_at < 0) begin
      $display("picked %0d after %0d", band, cycles);
      picked_at = cycles;
      picked = band;
    end
    if (picked_at >= 0) begin
      if (band != picked) $fatal(1, "band moved from %0d to %0d in CLOSE", picked, band);
      if (slow && !pump_en) $fatal(1, "slow rose before the loop closed");
      if (pump_en) begin
        $display("closed %0d cycles after the pick, slow %0d, preset %0d", cycles - picked_at, slow, preset);
        $finish;
      end
    end
  end

  string path;
  int    file;
  real   mhz;

  // +bands names a file of 16 band frequencies in MHz, band 0 first
  initial begin
    if (!$value$plusargs("word=%d", word)) $fatal(1, "no +word");
    if (!$value$plusargs("bands=%s", path)) $fatal(1, "no +bands");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    for (int b = 0; b < 16; b++) begin
      if ($fscanf(file, "%f", mhz) != 1) $fatal(1, "%s: no frequency for band %0d", path, b);
      half_ns[b] = 2.0e3 / mhz;
    end
    $fclose(file);

    #22 rst_n = 1'b1;
    running = 1'b1;
    #100000 $fatal(1, "no CLOSE");
  end

endmodule
