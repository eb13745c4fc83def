`timescale 1ns/1ps

// The bring-up of tx_digital (seq and zqcal, wired as there) for the d_cosim instance of the
// zcal bench: clk_word and the reset are made here, and the ports keep a fixed order for the
// netlist. Making clk in the Verilog keeps the analog source edges out of the deck. A transient
// has no noise, so one comparison a decision gives what a majority of three equal ones would, in
// half the run time. seq settles for two cycles instead of 1024, because the deck starts from
// its operating point and has no bias to wait for, and it keeps the replica off for 15 cycles
// instead of 16 before the driver comes on, so that drv_en changes on a comp_clk edge.
module zcal_top #(
    parameter real HALF_PERIOD_NS = 3.2,
    parameter int RESET_CYCLES = 4,
    parameter int COMPARES = 1,
    parameter int SETTLE_CYCLES = 2,
    parameter int REPLICA_OFF_CYCLES = 15
) (
    input  logic       comp_out,
    output logic       comp_clk,
    output logic       rep_en,
    output logic       rep_step,
    output logic       comp_swap,
    output logic       rep_shunt,
    output logic       rep_bound,
    output logic [5:0] rep_pu_code,
    output logic [5:0] rep_pd_code,
    output logic [5:0] pu_code,
    output logic [5:0] pd_code,
    output logic [1:0] track,
    output logic       done,
    output logic       fail,
    output logic       drv_en,
    output logic       finished
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start, cal_abort, pu_busy, pd_busy, shunt_busy, timeout;
  logic [2:0] state;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Reset released on a falling edge. The bench puts its breakpoints on the comp_clk edges that
  // follow from it (rtl_edges in benches/zcal.py).
  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
  end

  seq #(.SETTLE_CYCLES(SETTLE_CYCLES), .REPLICA_OFF_CYCLES(REPLICA_OFF_CYCLES)) u_seq (
      .clk, .rst_n, .recal(1'b0), .cal_pd_busy(pd_busy), .cal_shunt_busy(shunt_busy), .cal_done(done),
      .cal_fail(fail), .cal_start, .cal_abort, .drv_en, .timeout, .state
  );

  zqcal #(.COMPARES(COMPARES)) u_zqcal (
      .clk, .rst_n, .start(cal_start), .abort(cal_abort), .comp_out, .comp_clk, .rep_en, .rep_step,
      .comp_swap, .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .pu_code, .pd_code, .pu_busy,
      .pd_busy, .shunt_busy, .track, .done, .fail
  );

  // A failure ends the run at once, because seq then goes to its error state and keeps the
  // driver off.
  assign finished = drv_en | fail;

endmodule
