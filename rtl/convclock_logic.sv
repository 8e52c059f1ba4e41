`timescale 1ns / 1ps

// convclock's logic at 1.2 V: the modulator on clk_div and, on clk_ref, the start-up
// sequencer, lock detector, drift tracker and register block. The analog side's flags
// (lo, hi, lockwin) are synchronised here, and the searchcnt cell's q1 clocks the count extension.
// rst_n asserts at once everywhere and is released through a synchroniser on each clock, so
// every flop of a domain leaves reset on the same edge.
module convclock_logic (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,

    // register port
    input  logic        reg_write,
    input  logic [1:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    // analog flags
    input  logic        lo,
    input  logic        hi,
    input  logic        lockwin,
    input  logic        q0,
    input  logic        q1,

    // analog controls
    output logic        bias_en,
    output logic        pump_en,
    output logic        preset,
    output logic        count_clear,
    output logic [3:0]  band,
    output logic        slow,
    output logic [3:0]  p,

    // status
    output logic        locked,
    output logic        loss,
    output logic        range_error
);

  logic        enable, override_en, restart, clear_loss, search_start;
  logic [3:0]  override_band;
  logic [24:0] word, word_div;
  logic [15:0] bank_wait;
  logic        lo_ref, hi_ref, outside_ref;
  logic [7:0]  rise_count, fall_count;
  logic        step_faster, step_slower, tracking, loop_closed, mash_run;
  logic [9:0]  last_count;
  logic [2:0]  state_code;
  logic        rst_ref_n, rst_div_n, mash_rst_n;
  logic signed [3:0] n_mash;

  // clk_ref side
  reset_sync ref_reset (.clk(clk_ref), .rst_n, .rst_sync_n(rst_ref_n));

  sync2 #(.WIDTH(3)) flag_sync (
      .clk(clk_ref), .rst_n(rst_ref_n), .d({lo, hi, lockwin}), .q({lo_ref, hi_ref, outside_ref}));

  regs registers (
      .clk_ref, .rst_n(rst_ref_n),
      .write(reg_write), .address(reg_address), .write_data(reg_write_data),
      .read_data(reg_read_data),
      .enable, .override_en, .override_band, .word, .bank_wait, .restart, .clear_loss, .search_start,
      .status({last_count[9:2], state_code, range_error, loss, locked, hi_ref, lo_ref}));

  search_count extension (.q1, .clear(count_clear), .rise_count, .fall_count);

  seq sequencer (
      .clk_ref, .rst_n(rst_ref_n), .enable, .restart, .override_en, .override_band, .word,
      .q0, .q1, .rise_count, .fall_count, .count_clear,
      .lo(lo_ref), .hi(hi_ref), .step_faster, .step_slower,
      .bias_en, .pump_en, .preset, .mash_run, .slow, .tracking, .loop_closed,
      .band, .range_error, .last_count, .state_code, .search_start);

  lockdet lock_detector (
      .clk_ref, .rst_n(rst_ref_n), .enable(loop_closed), .outside(outside_ref), .lo(lo_ref), .hi(hi_ref),
      .clear_loss, .locked, .loss);

  tracker drift_tracker (
      .clk_ref, .rst_n(rst_ref_n), .enable(tracking), .lo(lo_ref), .hi(hi_ref), .bank_wait,
      .step_faster, .step_slower, .waiting());

  // clk_div side
  reset_sync div_reset (.clk(clk_div), .rst_n, .rst_sync_n(rst_div_n));
  reset_sync mash_reset (.clk(clk_div), .rst_n(rst_n & mash_run), .rst_sync_n(mash_rst_n));

  word_sync word_handshake (
      .clk_ref, .rst_ref_n, .word, .clk_div, .rst_div_n, .word_div);

  mash111 modulator (
      .clk_div, .rst_n(mash_rst_n), .word_int(word_div[24:20]), .word_frac(word_div[19:0]),
      .p, .n_mash);

endmodule
