`timescale 1ns/1ps

// Bring-up sequencer: settle after reset, the zq pull-up and pull-down steps, the shunt track
// step, replica off, then driver on. Each calibration step has a time-out by cycle count that
// aborts zqcal.
// A failure during bring-up ends in the error state with the driver off, while a failed
// recalibration leaves the driver running on the codes and track it had. The dividers are never
// reset from here, because clk_word comes from them.
module seq #(
    parameter int SETTLE_CYCLES = 1024,
    parameter int CAL_TIMEOUT = 8192,
    parameter int SHUNT_TIMEOUT = 1024,
    parameter int REPLICA_OFF_CYCLES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       cal_pd_busy,
    input  logic       cal_shunt_busy,
    input  logic       cal_done,
    input  logic       cal_fail,
    output logic       cal_start,
    output logic       cal_abort,
    output logic       drv_en,
    output logic       timeout,
    output logic [2:0] state
);

  localparam logic [2:0] SETTLE = 3'd0, CAL_START = 3'd1, CAL_PU = 3'd2, CAL_PD = 3'd3,
                         REPLICA_OFF = 3'd4, DRIVER_ON = 3'd5, ERROR = 3'd6, CAL_SHUNT = 3'd7;
  localparam int LONGEST_STEP = CAL_TIMEOUT > SHUNT_TIMEOUT ? CAL_TIMEOUT : SHUNT_TIMEOUT;
  localparam int LONGEST = SETTLE_CYCLES > LONGEST_STEP ? SETTLE_CYCLES : LONGEST_STEP;
  localparam int TIMER_BITS = $clog2(LONGEST + 1);
  localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST = TIMER_BITS'(CAL_TIMEOUT - 1);
  localparam logic [TIMER_BITS-1:0] SHUNT_TIMEOUT_LAST = TIMER_BITS'(SHUNT_TIMEOUT - 1);
  localparam logic [TIMER_BITS-1:0] REPLICA_OFF_LAST = TIMER_BITS'(REPLICA_OFF_CYCLES - 1);

  logic [2:0] state_next;
  logic [TIMER_BITS-1:0] timer;
  logic live, live_next, expired, finished;

  assign cal_start = state == CAL_START;
  assign expired = ((state == CAL_PU || state == CAL_PD) && timer == TIMEOUT_LAST)
                   || (state == CAL_SHUNT && timer == SHUNT_TIMEOUT_LAST);
  // A step that ends on the last cycle of its time-out has passed, so its end wins over the
  // time-out in every calibration state.
  assign finished = (state == CAL_PU && cal_pd_busy) || (state == CAL_PD && cal_shunt_busy)
                    || (state == CAL_SHUNT && cal_done);
  assign cal_abort = expired && !finished && !cal_fail;

  always_comb begin
    state_next = state;
    case (state)
      SETTLE:      if (timer == SETTLE_LAST) state_next = CAL_START;
      CAL_START:   state_next = CAL_PU;
      CAL_PU:      if (cal_pd_busy) state_next = CAL_PD;
                   else if (cal_fail || expired) state_next = live ? DRIVER_ON : ERROR;
      CAL_PD:      if (cal_shunt_busy) state_next = CAL_SHUNT;
                   else if (cal_fail || expired) state_next = live ? DRIVER_ON : ERROR;
      CAL_SHUNT:   if (cal_done) state_next = REPLICA_OFF;
                   else if (cal_fail || expired) state_next = live ? DRIVER_ON : ERROR;
      REPLICA_OFF: if (timer == REPLICA_OFF_LAST) state_next = DRIVER_ON;
      DRIVER_ON:   if (recal) state_next = CAL_START;
      ERROR:       if (recal) state_next = CAL_START;
      default:     state_next = ERROR;
    endcase

    // a recalibration keeps the driver on
    live_next = live;
    if (state_next == CAL_START && state != CAL_START) live_next = state == DRIVER_ON;
    else if (state_next == DRIVER_ON || state_next == ERROR) live_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      timer <= '0;
      live <= 1'b0;
      timeout <= 1'b0;
      drv_en <= 1'b0;
    end else begin
      state <= state_next;
      timer <= state_next != state ? '0 : timer + 1'b1;

      if (state == CAL_START) timeout <= 1'b0;
      else if (cal_abort) timeout <= 1'b1;

      live <= live_next;
      drv_en <= state_next == DRIVER_ON || live_next;
    end
  end

endmodule
