`timescale 1ns / 1ps

// Register block on clk_ref. A word write 0.05 (5 MHz) or more away from the word that the last
// search was made for (taken at each search_start) asks the sequencer to search again and clears
// lock, since the loop would otherwise slew vtune into the pump's limit and slip. Comparing with
// the searched word rather than the last write keeps a walk of small steps from doing the same.
// Smaller writes go live through the word handshake. A word whose integer part lies outside 19
// to 27 is refused, because the modulator's swing of -3 to +4 would then take the modulus out of
// the divider's 16 to 31 and wrap it: the word register keeps its value and word_refused is set
// until a control write clears it.
module regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        write,
    input  logic [1:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    output logic        enable,
    output logic        override_en,
    output logic [3:0]  override_band,
    output logic [24:0] word,
    output logic [15:0] bank_wait,
    output logic        restart,
    output logic        clear_loss,

    input  logic        search_start,
    input  logic [15:0] status
);

  localparam logic [24:0] WORD_RESET = {5'd20, 20'd0};
  // 0.05 of the word in units of 2^-20, rounded up
  localparam logic [24:0] LARGE_STEP = 25'd52429;

  // integer parts whose moduli stay within 16 to 31
  localparam logic [4:0] WORD_INT_LOW  = 5'd19;
  localparam logic [4:0] WORD_INT_HIGH = 5'd27;

  localparam logic [1:0] CONTROL   = 2'd0;
  localparam logic [1:0] WORD      = 2'd1;
  localparam logic [1:0] BANK_WAIT = 2'd2;
  localparam logic [1:0] STATUS    = 2'd3;

  logic [24:0] new_word, searched_word, change;
  logic        word_legal, word_refused;

  assign new_word   = write_data[24:0];
  assign word_legal = new_word[24:20] >= WORD_INT_LOW && new_word[24:20] <= WORD_INT_HIGH;
  assign change     = (new_word > searched_word) ? new_word - searched_word : searched_word - new_word;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      override_en   <= 1'b0;
      override_band <= 4'd8;
      word          <= WORD_RESET;
      searched_word <= WORD_RESET;
      bank_wait     <= 16'd16384;
      restart       <= 1'b0;
      clear_loss    <= 1'b0;
      word_refused  <= 1'b0;
      read_data     <= '0;
    end else begin
      restart    <= 1'b0;
      clear_loss <= 1'b0;

      // A word written on the edge that starts a search is the one searched for, because the
      // sequencer's target follows the word register.
      if (search_start) searched_word <= (write && address == WORD && word_legal) ? new_word : word;

      if (write) begin
        case (address)
          CONTROL: begin
            enable        <= write_data[0];
            override_en   <= write_data[1];
            override_band <= write_data[7:4];
            restart       <= write_data[8];
            clear_loss    <= write_data[9];
            if (write_data[10]) word_refused <= 1'b0;
          end
          WORD: begin
            if (word_legal) begin
              word    <= new_word;
              restart <= (change >= LARGE_STEP);
            end else begin
              word_refused <= 1'b1;
            end
          end
          BANK_WAIT: bank_wait <= write_data[15:0];
          default: ;
        endcase
      end

      case (address)
        CONTROL:   read_data <= {24'd0, override_band, 2'b00, override_en, enable};
        WORD:      read_data <= {7'd0, word};
        BANK_WAIT: read_data <= {16'd0, bank_wait};
        default:   read_data <= {15'd0, word_refused, status};
      endcase
    end
  end

endmodule
