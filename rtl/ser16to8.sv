`timescale 1ns/1ps

// 16-bit words on clk_word to bytes on clk_ser, low byte first. clk_word is sampled on the
// falling edge of clk_ser, half a clk_ser period away from both of its own edges, and a high
// sample marks the clk_ser period that starts a word. The high byte is held from that same
// edge, so a new word arriving on clk_word can never split a pair.
module ser16to8 (
    input  logic        clk_ser,
    input  logic        rst_n,
    input  logic        clk_word,
    input  logic [15:0] word,
    output logic [7:0]  ser
);

  logic word_start;
  logic [7:0] high_byte;

  always_ff @(negedge clk_ser or negedge rst_n) begin
    if (!rst_n) word_start <= 1'b0;
    else word_start <= clk_word;
  end

  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) begin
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
