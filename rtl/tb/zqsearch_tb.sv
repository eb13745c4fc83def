`timescale 1ns/1ps

// One calibration run of zqcal on the replica model, for the code and track search
module zqsearch_tb;

  localparam int MAX_CYCLES = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic comp_out, comp_clk, rep_en, rep_step, comp_swap, rep_shunt, rep_bound;
  logic [5:0] rep_pu_code, rep_pd_code, pu_code, pd_code;
  logic [1:0] track;
  logic pu_busy, pd_busy, shunt_busy, done, fail;
  integer cycles, offset_uv, shunt_fault;
  string table_path;

  always #3.2 clk = ~clk;

  zqcal dut (
      .clk, .rst_n, .start, .abort(1'b0), .comp_out, .comp_clk, .rep_en, .rep_step, .comp_swap,
      .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .pu_code, .pd_code, .pu_busy, .pd_busy,
      .shunt_busy, .track, .done, .fail
  );

  replica_model replica (
      .rep_en, .rep_step, .comp_swap, .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .comp_clk,
      .comp_out
  );

  initial begin
    if (!$value$plusargs("table=%s", table_path)) begin
      $display("zqsearch: no +table=PATH");
      $fatal(1);
    end
    if (!$value$plusargs("offset_uv=%d", offset_uv)) offset_uv = 0;
    if (!$value$plusargs("shunt_fault=%d", shunt_fault)) shunt_fault = 0;
    replica.load_table(table_path);
    replica.offset_uv = offset_uv;
    replica.pd_offset_uv = offset_uv;
    replica.shunt_fault = shunt_fault;

    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;

    cycles = 0;
    while (!done && !fail && cycles < MAX_CYCLES) begin
      @(posedge clk);
      cycles = cycles + 1;
    end

    if (!done && !fail) begin
      $display("zqsearch: no end after %0d cycles", cycles);
      $fatal(1);
    end
    $display("zqsearch: pu=%0d pd=%0d track=%0d fail=%0d cycles=%0d", pu_code, pd_code, track, fail, cycles);
    $display("zqsearch: shunt step outside the window %0d times", replica.outside_window);
    $display("zqsearch: rep_pu=%0d rep_pd=%0d balance_pu_mlsb=%0d balance_pd_mlsb=%0d offset_uv=%0d",
             rep_pu_code, rep_pd_code, replica.balance_mlsb(1'b0), replica.balance_mlsb(1'b1),
             offset_uv);
    $finish;
  end

endmodule
