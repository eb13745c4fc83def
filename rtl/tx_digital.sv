`timescale 1ns/1ps

// Logic of sst_tx on clk_word, with the serializer's output byte on clk_ser. por_n is
// synchronised to clk_word here and resets everything asynchronously, which matters
// because the dividers hold clk_word still while por_n is low.
module tx_digital #(
    parameter int SETTLE_CYCLES = 1024,
    parameter int CAL_TIMEOUT = 8192,
    parameter int SHUNT_TIMEOUT = 1024,
    parameter int COMPARES = 3,
    parameter int COMP_SETTLE = 1,
    parameter DEEMPH_TABLE = "rtl/deemph_table.mem",
    parameter BALANCE_TABLE = "rtl/balance_table.mem"
) (
    input  logic        clk_word,
    input  logic        clk_ser,
    input  logic        por_n,
    input  logic [15:0] data_in,
    input  logic [15:0] chk_data,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        comp_out,
    output logic [15:0] reg_rdata,
    output logic [7:0]  ser,
    output logic        s15_drive,
    output logic        s8_drive,
    output logic        s8_shunt,
    output logic        s8_up,
    output logic        s8_down,
    output logic        s4_drive,
    output logic        s4_shunt,
    output logic        s4_up,
    output logic        s4_down,
    output logic        s2a_drive,
    output logic        s2a_shunt,
    output logic        s2a_up,
    output logic        s2a_down,
    output logic        s2b_drive,
    output logic        s2b_shunt,
    output logic        s2b_up,
    output logic        s2b_down,
    output logic        s1_drive,
    output logic        s1_shunt,
    output logic        s1_up,
    output logic        s1_down,
    output logic [7:0]  bal_code,
    output logic [5:0]  pu_code,
    output logic [5:0]  pd_code,
    output logic        drv_en,
    output logic        rep_en,
    output logic        rep_step,
    output logic        comp_swap,
    output logic        rep_shunt,
    output logic        rep_bound,
    output logic        comp_clk,
    output logic [5:0]  rep_pu_code,
    output logic [5:0]  rep_pd_code
);

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic rst_n;

  always_ff @(posedge clk_word or negedge por_n) begin
    if (!por_n) reset_pipe <= '0;
    else reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign rst_n = reset_pipe[1];

  // registers
  logic recal, error_clear, pattern_en, prbs_invert, override_en, deemph_ok;
  logic [1:0] pattern;
  logic [4:0] setting;
  logic [2:0] swing;
  logic [15:0] fixed_word, error_count;
  logic [5:0] override_pu, override_pd;
  logic [1:0] override_track;
  logic cal_start, cal_abort, cal_pu_busy, cal_pd_busy, cal_shunt_busy, cal_done, cal_fail, timeout;
  logic chk_locked, chk_dropped;
  logic [5:0] cal_pu_code, cal_pd_code;
  logic [1:0] cal_track, track_code;
  logic [2:0] seq_state;

  regs registers (
      .clk(clk_word), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .deemph_ok,
      .cal_done, .cal_fail, .cal_busy(cal_pu_busy || cal_pd_busy || cal_shunt_busy), .timeout, .drv_en,
      .chk_locked, .chk_dropped, .seq_state, .pu_code, .pd_code, .track_code, .rep_pu_code, .rep_pd_code,
      .error_count, .recal, .error_clear, .pattern_en, .pattern, .prbs_invert, .override_en, .setting,
      .swing, .fixed_word, .override_pu, .override_pd, .override_track
  );

  // bring-up and calibration
  seq #(
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .CAL_TIMEOUT(CAL_TIMEOUT),
      .SHUNT_TIMEOUT(SHUNT_TIMEOUT)
  ) sequencer (
      .clk(clk_word), .rst_n, .recal, .cal_pd_busy, .cal_shunt_busy, .cal_done, .cal_fail, .cal_start,
      .cal_abort, .drv_en, .timeout, .state(seq_state)
  );

  zqcal #(
      .COMPARES(COMPARES),
      .SETTLE(COMP_SETTLE)
  ) calibration (
      .clk(clk_word), .rst_n, .start(cal_start), .abort(cal_abort), .comp_out, .comp_clk, .rep_en,
      .rep_step, .comp_swap, .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .pu_code(cal_pu_code),
      .pd_code(cal_pd_code), .pu_busy(cal_pu_busy), .pd_busy(cal_pd_busy), .shunt_busy(cal_shunt_busy),
      .track(cal_track), .done(cal_done), .fail(cal_fail)
  );

  // driver codes and shunt track, decoded into enables before the register
  logic [5:0] pu_next, pd_next;
  logic [1:0] track_next;

  assign pu_next = override_en ? override_pu : cal_pu_code;
  assign pd_next = override_en ? override_pd : cal_pd_code;
  assign track_next = override_en ? override_track : cal_track;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      pu_code <= 6'd32;
      pd_code <= 6'd32;
      track_code <= '0;
    end else begin
      pu_code <= pu_next;
      pd_code <= pd_next;
      track_code <= track_next;
    end
  end

  // segment enables
  logic [20:0] enables;

  deemph_decode #(
      .TABLE(DEEMPH_TABLE),
      .BALANCE(BALANCE_TABLE)
  ) decode (
      .clk(clk_word), .rst_n, .setting, .swing, .track_next, .check_setting(reg_wdata[4:0]),
      .check_swing(reg_wdata[10:8]), .check_ok(deemph_ok), .enables, .bal_code
  );

  assign {s1_down, s1_up, s1_shunt, s1_drive, s2b_down, s2b_up, s2b_shunt, s2b_drive,
          s2a_down, s2a_up, s2a_shunt, s2a_drive, s4_down, s4_up, s4_shunt, s4_drive,
          s8_down, s8_up, s8_shunt, s8_drive, s15_drive} = enables;

  // data path
  logic [15:0] prbs_word, tx_word;

  prbs_gen generator (
      .clk(clk_word), .rst_n, .pattern, .invert(prbs_invert), .fixed_word, .word(prbs_word)
  );

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) tx_word <= '0;
    else tx_word <= pattern_en ? prbs_word : data_in;
  end

  ser16to8 serializer (
      .clk_ser, .rst_n, .clk_word, .word(tx_word), .ser
  );

  prbs_chk error_checker (
      .clk(clk_word), .rst_n, .pattern, .invert(prbs_invert), .fixed_word, .data(chk_data),
      .clear(error_clear), .locked(chk_locked), .dropped(chk_dropped), .error_count
  );

endmodule
