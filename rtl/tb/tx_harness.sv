`timescale 1ns/1ps

// tx_digital with its replica model, a loopback from ser to the checker and register access
module tx_harness #(
    parameter int CAL_TIMEOUT = 8192,
    parameter int SHUNT_TIMEOUT = 1024
) (
    input logic clk_word,
    input logic clk_ser,
    input logic por_n
);

  localparam logic [3:0] CONTROL = 4'h0, DEEMPH = 4'h1, FIXED_WORD = 4'h2, OVERRIDE = 4'h3,
                         CODES = 4'h4, REPLICA = 4'h5, STATUS = 4'h6, ERROR_COUNT = 4'h7;

  logic [15:0] data_in = '0;
  logic [15:0] chk_data = '0;
  logic [3:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic comp_out;
  logic [15:0] reg_rdata;
  logic [7:0] ser;
  logic [20:0] enables;
  logic [7:0] bal_code;
  logic [5:0] pu_code, pd_code, rep_pu_code, rep_pd_code;
  logic drv_en, rep_en, rep_step, comp_swap, rep_shunt, rep_bound, comp_clk;

  tx_digital #(
      .CAL_TIMEOUT(CAL_TIMEOUT),
      .SHUNT_TIMEOUT(SHUNT_TIMEOUT)
  ) dut (
      .clk_word, .clk_ser, .por_n, .data_in, .chk_data, .reg_addr, .reg_wdata, .reg_we, .comp_out,
      .reg_rdata, .ser,
      .s15_drive(enables[0]),
      .s8_drive(enables[1]), .s8_shunt(enables[2]), .s8_up(enables[3]), .s8_down(enables[4]),
      .s4_drive(enables[5]), .s4_shunt(enables[6]), .s4_up(enables[7]), .s4_down(enables[8]),
      .s2a_drive(enables[9]), .s2a_shunt(enables[10]), .s2a_up(enables[11]), .s2a_down(enables[12]),
      .s2b_drive(enables[13]), .s2b_shunt(enables[14]), .s2b_up(enables[15]), .s2b_down(enables[16]),
      .s1_drive(enables[17]), .s1_shunt(enables[18]), .s1_up(enables[19]), .s1_down(enables[20]),
      .bal_code, .pu_code, .pd_code, .drv_en, .rep_en, .rep_step, .comp_swap, .rep_shunt, .rep_bound,
      .comp_clk, .rep_pu_code, .rep_pd_code
  );

  replica_model replica (
      .rep_en, .rep_step, .comp_swap, .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .comp_clk,
      .comp_out
  );

  // Loopback. Bytes are taken mid-period on clk_ser, and each clk_word fall hands the two
  // latest ones to the checker, earlier byte low, with any injected error flipped in.
  logic [7:0] newer_byte = '0, older_byte = '0;
  logic [15:0] inject = '0;
  integer bytes_logged = 0;
  logic [7:0] byte_log[0:255];
  bit logging = 1'b0;
  bit loopback_dead = 1'b0;

  always @(negedge clk_ser) begin
    older_byte <= newer_byte;
    newer_byte <= ser;
    if (logging && bytes_logged < 256) begin
      byte_log[bytes_logged] <= ser;
      bytes_logged <= bytes_logged + 1;
    end
  end

  // Loopback controls. With through_driver set the loopback follows the pads, which idle while
  // drv_en is low, so the receiver slices a constant (idle_level). slip delays the stream by that
  // many bits, 0 to 15.
  bit through_driver = 1'b0;
  bit idle_level = 1'b0;
  integer slip = 0;
  logic [15:0] stream_word, last_word = '0;
  logic [31:0] slipped;

  always @(negedge clk_word) begin
    stream_word = {newer_byte, older_byte};
    slipped = {stream_word, last_word} >> (16 - slip);
    last_word <= stream_word;
    if (through_driver && !drv_en) chk_data <= {16{idle_level}};
    else chk_data <= loopback_dead ? '0 : slipped[15:0] ^ inject;
    inject <= '0;
  end

  task automatic inject_error(input integer bit_index);
    @(posedge clk_word);
    inject[bit_index] = 1'b1;
  endtask

  task automatic cycles(input integer count);
    repeat (count) @(posedge clk_word);
  endtask

  task automatic reg_write(input logic [3:0] address, input logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    #0.5 value = reg_rdata;
  endtask

  // seq state until it equals the target or the cycle limit passes
  task automatic wait_state(input logic [2:0] target, input integer limit, output bit reached);
    integer count;
    reached = 1'b0;
    for (count = 0; count < limit && !reached; count = count + 1) begin
      @(posedge clk_word);
      #0.5 reached = dut.seq_state == target;
    end
  endtask

endmodule
