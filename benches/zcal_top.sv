`timescale 1ns/1ps

// zqcal for the d_cosim instance of the zcal bench: clk_word, reset and one start pulse
// are made here, and the ports keep a fixed order for the netlist. Making clk in the
// Verilog keeps the analog source edges out of the deck. A transient has no noise, so
// one comparison a decision gives what a majority of three equal ones would, in half the
// run time.
module zcal_top #(
    parameter real HALF_PERIOD_NS = 3.2,
    parameter int RESET_CYCLES = 4,
    parameter int COMPARES = 1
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
    output logic       finished
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic abort = 1'b0;
  logic pu_busy, pd_busy, shunt_busy;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // Reset, then one start pulse, changing on falling edges. The bench puts its breakpoints
  // on the comp_clk edges that follow from this sequence (rtl_edges in benches/zcal.py).
  initial begin
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  end

  zqcal #(.COMPARES(COMPARES)) u_zqcal (.*);

  assign finished = done | fail;

endmodule
