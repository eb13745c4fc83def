`timescale 1ns/1ps

// Self-synchronising PRBS checker. While seeking, the register is loaded from the received
// bits and each bit is compared with the prediction from the bits before it. After four clean
// words the register runs on its own, so every received bit error counts once, and a word with
// eight or more errors drops the lock. FIXED follows the same rule against the fixed word, and
// neither an all-zero history nor a constant fixed word ever counts as clean, because a stuck
// line would match it.
module prbs_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic        invert,
    input  logic [15:0] fixed_word,
    input  logic [15:0] data,
    input  logic        clear,
    output logic        locked,
    output logic        dropped,
    output logic [15:0] error_count
);

  localparam logic [1:0] PRBS7 = 2'd0, PRBS15 = 2'd1, PRBS31 = 2'd2, FIXED = 2'd3;
  localparam logic [2:0] LOCK_WORDS = 3'd4;
  localparam logic [4:0] UNLOCK_ERRORS = 5'd8;

  logic [30:0] state, state_next;
  logic [15:0] received, errors;
  logic [4:0] error_total;
  logic [2:0] clean_words, mode, last_mode;
  logic flip, restart, predicted, seeded, clean;
  logic [16:0] count_sum;
  logic [4:0] counted_errors;
  logic count_word;

  // polarity as prbs_gen sends it
  assign flip = invert && (pattern == PRBS15 || pattern == PRBS31);
  assign received = data ^ {16{flip}};
  assign mode = {flip, pattern};
  assign restart = mode != last_mode;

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
      errors[i] = received[i] ^ predicted;
      state_next = {state_next[29:0], locked ? predicted : received[i]};
    end

    error_total = '0;
    for (int i = 0; i < 16; i++) error_total = error_total + 5'(errors[i]);

    // An all-zero register predicts zeros forever, and a stuck line matches a constant fixed
    // word, so neither may ever lock the checker.
    case (pattern)
      PRBS7:   seeded = |state_next[6:0];
      PRBS15:  seeded = |state_next[14:0];
      PRBS31:  seeded = |state_next;
      default: seeded = fixed_word != '0 && fixed_word != '1;
    endcase
    clean = error_total == '0 && seeded;
  end

  // a lock lost on errors, not on a change of pattern or polarity
  assign dropped = locked && !restart && error_total >= UNLOCK_ERRORS;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      clean_words <= '0;
      locked <= 1'b0;
      last_mode <= {1'b0, PRBS7};
    end else begin
      state <= state_next;
      last_mode <= mode;

      if (restart || dropped) begin
        locked <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        clean_words <= clean ? clean_words + 3'd1 : '0;
        locked <= clean && clean_words == LOCK_WORDS - 3'd1;
      end
    end
  end

  // The count runs one word behind the compare, because the compare, its popcount and the
  // 16-bit adder in series did not fit one clk_word period at the slow corner.
  assign count_sum = {1'b0, error_count} + 17'(counted_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted_errors <= '0;
      count_word <= 1'b0;
      error_count <= '0;
    end else begin
      counted_errors <= error_total;
      count_word <= locked && !restart;

      // saturating count of errors seen while locked
      if (clear) error_count <= '0;
      else if (count_word) error_count <= count_sum[16] ? '1 : count_sum[15:0];
    end
  end

endmodule
