`timescale 1ns/1ps

// 16-bit words on clk_word to bytes on clk_ser, low byte first. clk_word is sampled on the
// falling edge of clk_ser, half a clk_ser period away from both of its own edges, and a high
// sample marks the clk_ser period that starts a word. The high byte is held from that same
// edge, so a new word arriving on clk_word can never split a pair. We take rst_n through a
// synchroniser of our own on clk_ser, because rst_n fans out over the whole clk_word side
// and can't reach the negative-edge word_start flop in half a clk_ser period.
module ser16to8 (
    input  logic        clk_ser,
    input  logic        rst_n,
    input  logic        clk_word,
    input  logic [15:0] word,
    output logic [7:0]  ser
);

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic ser_rst_n;

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign ser_rst_n = reset_pipe[1];

  // word start
  logic word_start;

  always_ff @(negedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) word_start <= 1'b0;
    else word_start <= clk_word;
  end

  // byte out
  logic [7:0] high_byte;

  always_ff @(posedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) begin
      ser <= '0;
      high_byte <= '0;
    end else if (word_start) begin
      ser <= word[7:0];
      high_byte <= word[15:8];
    end else begin
      ser <= high_byte;
    end
  end

endmodule
