`timescale 1ns/1ps

// PRBS7, PRBS15 and PRBS31 or a fixed word, 16 bits a clock, bit 0 first. The register
// steps as sst_tx.prbs does (the tap XOR is shifted into stage 1 and is the output bit),
// and it restarts from all ones whenever the pattern changes. invert flips the sent bits of
// PRBS15 and PRBS31 only, which gives the ITU-T O.150 polarity of those two.
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,
    input  logic        invert,
    input  logic [15:0] fixed_word,
    output logic [15:0] word
);

  localparam logic [1:0] PRBS7 = 2'd0, PRBS15 = 2'd1, PRBS31 = 2'd2, FIXED = 2'd3;

  logic [30:0] state, state_next;
  logic [15:0] word_next;
  logic [1:0] last_pattern;
  logic feedback, flip;

  assign flip = invert && (pattern == PRBS15 || pattern == PRBS31);

  always_comb begin
    state_next = pattern == last_pattern ? state : '1;
    word_next = fixed_word;
    feedback = 1'b0;
    if (pattern != FIXED) begin
      for (int i = 0; i < 16; i++) begin
        case (pattern)
          PRBS7:   feedback = state_next[6] ^ state_next[5];
          PRBS15:  feedback = state_next[14] ^ state_next[13];
          PRBS31:  feedback = state_next[30] ^ state_next[27];
          default: feedback = 1'b0;
        endcase
        state_next = {state_next[29:0], feedback};
        word_next[i] = feedback ^ flip;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '1;
      last_pattern <= PRBS7;
      word <= '0;
    end else begin
      state <= state_next;
      last_pattern <= pattern;
      word <= word_next;
    end
  end

endmodule
