`timescale 1ns / 1ps

// Word handshake from clk_ref to clk_div. The sender holds the word still from the request
// toggle until the acknowledge returns, so the receiver can take all 25 bits at once.
module word_sync (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic [24:0] word,

    input  logic        clk_div,
    input  logic        rst_div_n,
    output logic [24:0] word_div
);

  localparam logic [24:0] WORD_RESET = {5'd20, 20'd0};

  logic [24:0] held;
  logic        request, acknowledge;
  logic        request_div, acknowledge_ref;

  // sender
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      held    <= WORD_RESET;
      request <= 1'b0;
    end else if (request == acknowledge_ref && held != word) begin
      held    <= word;
      request <= ~request;
    end
  end

  sync2 ack_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(acknowledge), .q(acknowledge_ref));

  // receiver
  sync2 request_sync (.clk(clk_div), .rst_n(rst_div_n), .d(request), .q(request_div));

  always_ff @(posedge clk_div or negedge rst_div_n) begin
    if (!rst_div_n) begin
      word_div    <= WORD_RESET;
      acknowledge <= 1'b0;
    end else if (request_div != acknowledge) begin
      word_div    <= held;
      acknowledge <= request_div;
    end
  end

endmodule
