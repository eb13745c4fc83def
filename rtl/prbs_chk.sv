`timescale 1ns/1ps

// Self-synchronising PRBS checker. While seeking, the register is loaded from the received
// bits and each bit is compared with the prediction from the bits before it. After four
// clean words the register runs on its own, so every received bit error counts once; a word
// with eight or more errors drops the lock. Fixed words are compared word by word.
module prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic [15:0] fixed_word,
    input  logic [15:0] data,
    input  logic        clear,
    output logic        locked,
    output logic [15:0] error_count
);

  localparam logic [1:0] PRBS7 = 2'd0, PRBS15 = 2'd1, FIXED = 2'd3;
  localparam logic [2:0] LOCK_WORDS = 3'd4;
  localparam logic [4:0] UNLOCK_ERRORS = 5'd8;

  logic [30:0] state, state_next;
  logic [15:0] errors;
  logic [4:0] error_total;
  logic [2:0] clean_words;
  logic [1:0] last_pattern;
  logic predicted;
  logic [16:0] count_sum;

  always_comb begin
    state_next = state;
    errors = '0;
    for (int i = 0; i < 16; i++) begin
      case (pattern)
        PRBS7:   predicted = state_next[6] ^ state_next[5];
        PRBS15:  predicted = state_next[14] ^ state_next[13];
        FIXED:   predicted = fixed_word[i];
        default: predicted = state_next[30] ^ state_next[27];
      endcase
      errors[i] = data[i] ^ predicted;
      state_next = {state_next[29:0], locked ? predicted : data[i]};
    end

    error_total = '0;
    for (int i = 0; i < 16; i++) error_total = error_total + 5'(errors[i]);

    count_sum = {1'b0, error_count} + 17'(error_total);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      clean_words <= '0;
      locked <= 1'b0;
      last_pattern <= PRBS7;
      error_count <= '0;
    end else begin
      state <= state_next;
      last_pattern <= pattern;

      if (pattern != last_pattern) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (pattern == FIXED) begin
        locked <= 1'b1;
      end else if (!locked) begin
        clean_words <= error_total == '0 ? clean_words + 3'd1 : '0;
        locked <= error_total == '0 && clean_words == LOCK_WORDS - 3'd1;
      end else if (error_total >= UNLOCK_ERRORS) begin
        locked <= 1'b0;
        clean_words <= '0;
      end

      // saturating count of errors seen while locked
      if (clear) error_count <= '0;
      else if (locked && pattern == last_pattern)
        error_count <= count_sum[16] ? '1 : count_sum[15:0];
    end
  end

endmodule
