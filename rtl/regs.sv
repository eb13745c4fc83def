`timescale 1ns/1ps

// Register block on a plain address, data and write-strobe port, read combinationally.
// A refused write (a de-emphasis and swing pair the decode table can't build, a setting
// above 16, a read-only or unmapped address) changes nothing and sets the sticky refused
// flag. A lock that the checker loses on errors sets the sticky lock-lost flag. Each flag is
// cleared by writing a one to its status bit, and a loss on the same edge as the clear wins.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic        deemph_ok,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        cal_busy,
    input  logic        timeout,
    input  logic        drv_en,
    input  logic        chk_locked,
    input  logic        chk_dropped,
    input  logic [2:0]  seq_state,
    input  logic [5:0]  pu_code,
    input  logic [5:0]  pd_code,
    input  logic [1:0]  track_code,
    input  logic [5:0]  rep_pu_code,
    input  logic [5:0]  rep_pd_code,
    input  logic [15:0] error_count,

    output logic        recal,
    output logic        error_clear,
    output logic        pattern_en,
    output logic [1:0]  pattern,
    output logic        prbs_invert,
    output logic        override_en,
    output logic [4:0]  setting,
    output logic [2:0]  swing,
    output logic [15:0] fixed_word,
    output logic [5:0]  override_pu,
    output logic [5:0]  override_pd,
    output logic [1:0]  override_track
);

  localparam logic [3:0] CONTROL = 4'h0, DEEMPH = 4'h1, FIXED_WORD = 4'h2, OVERRIDE = 4'h3,
                         CODES = 4'h4, REPLICA = 4'h5, STATUS = 4'h6, ERROR_COUNT = 4'h7;

  logic accept, refused, lock_lost;

  always_comb begin
    case (reg_addr)
      CONTROL, FIXED_WORD, OVERRIDE, STATUS: accept = 1'b1;
      DEEMPH:  accept = deemph_ok;
      default: accept = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      recal <= 1'b0;
      error_clear <= 1'b0;
      pattern_en <= 1'b1;
      pattern <= 2'd0;
      prbs_invert <= 1'b0;
      override_en <= 1'b0;
      setting <= '0;
      swing <= '0;
      fixed_word <= 16'h00ff;
      override_pu <= 6'd32;
      override_pd <= 6'd32;
      override_track <= '0;
      refused <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      recal <= 1'b0;
      error_clear <= 1'b0;

      if (reg_we && !accept) refused <= 1'b1;

      if (reg_we && accept) begin
        case (reg_addr)
          CONTROL: begin
            recal <= reg_wdata[0];
            pattern_en <= reg_wdata[1];
            pattern <= reg_wdata[3:2];
            error_clear <= reg_wdata[4];
            override_en <= reg_wdata[5];
            prbs_invert <= reg_wdata[6];
          end
          DEEMPH: begin
            setting <= reg_wdata[4:0];
            swing <= reg_wdata[10:8];
          end
          FIXED_WORD: fixed_word <= reg_wdata;
          OVERRIDE: begin
            override_pu <= reg_wdata[5:0];
            override_pd <= reg_wdata[13:8];
            override_track <= reg_wdata[15:14];
          end
          STATUS: begin
            if (reg_wdata[6]) lock_lost <= 1'b0;
            if (reg_wdata[8]) refused <= 1'b0;
          end
          default: ;
        endcase
      end

      if (chk_dropped) lock_lost <= 1'b1;
    end
  end

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      CONTROL:     reg_rdata = {9'd0, prbs_invert, override_en, 1'b0, pattern, pattern_en, 1'b0};
      DEEMPH:      reg_rdata = {5'd0, swing, 3'd0, setting};
      FIXED_WORD:  reg_rdata = fixed_word;
      OVERRIDE:    reg_rdata = {override_track, override_pd, 2'd0, override_pu};
      CODES:       reg_rdata = {track_code, pd_code, 2'd0, pu_code};
      REPLICA:     reg_rdata = {2'd0, rep_pd_code, 2'd0, rep_pu_code};
      STATUS:      reg_rdata = {1'b0, seq_state, 3'd0, refused, 1'b0, lock_lost, chk_locked, cal_busy,
                                drv_en, timeout, cal_fail, cal_done};
      ERROR_COUNT: reg_rdata = error_count;
      default:     reg_rdata = '0;
    endcase
  end

endmodule
