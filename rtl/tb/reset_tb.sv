`timescale 1ns/1ps

// Reset test of tx_digital: no output may be unknown after por_n, and ser16to8's clk_ser flops
// leave reset from their own synchroniser
module reset_tb;

  logic clk_word = 1'b0, clk_ser = 1'b0;
  logic por_n;
  logic [15:0] data_in = '0, chk_data = '0, reg_wdata = '0;
  logic [3:0] reg_addr = '0;
  logic reg_we = 1'b0, comp_out = 1'b0;

  logic [15:0] reg_rdata;
  logic [7:0] ser;
  logic s15_drive, s8_drive, s8_shunt, s8_up, s8_down, s4_drive, s4_shunt, s4_up, s4_down;
  logic s2a_drive, s2a_shunt, s2a_up, s2a_down, s2b_drive, s2b_shunt, s2b_up, s2b_down;
  logic s1_drive, s1_shunt, s1_up, s1_down;
  logic [5:0] pu_code, pd_code, rep_pu_code, rep_pd_code;
  logic [7:0] bal_code;
  logic drv_en, rep_en, rep_step, comp_swap, rep_shunt, rep_bound, comp_clk;

  tx_digital dut (.*);

  integer unknown_outputs = 0;
  integer outputs_checked = 0;
  integer failed_checks = 0;

`ifndef GATE_LEVEL
  // ser_rst_n must rise on the second rising clk_ser edge after rst_n, never with rst_n itself.
  // clk_word's edges fall on clk_ser's falling edges here, so rst_n never races a rising one.
  realtime ser_edge_ns = -1.0;
  integer edges_since_release = 0;
  integer release_edges = -1;
  bit release_on_edge = 1'b0;

  always @(posedge clk_ser) begin
    ser_edge_ns = $realtime;
    if (dut.rst_n === 1'b1) edges_since_release = edges_since_release + 1;
  end

  always @(posedge dut.serializer.ser_rst_n) begin
    release_edges = edges_since_release;
    release_on_edge = $realtime == ser_edge_ns;
  end
`endif

  task automatic output_port(input string name, input logic [15:0] value, input integer width);
    logic [15:0] mask;
    mask = 16'((17'd1 << width) - 1);
    outputs_checked = outputs_checked + 1;
    if (^(value & mask) === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown: %s = %b", name, value & mask);
    end
  endtask

  task automatic check_outputs();
    output_port("reg_rdata", reg_rdata, 16);
    output_port("ser", 16'(ser), 8);
    output_port("s15_drive", 16'(s15_drive), 1);
    output_port("s8_drive", 16'(s8_drive), 1);
    output_port("s8_shunt", 16'(s8_shunt), 1);
    output_port("s8_up", 16'(s8_up), 1);
    output_port("s8_down", 16'(s8_down), 1);
    output_port("s4_drive", 16'(s4_drive), 1);
    output_port("s4_shunt", 16'(s4_shunt), 1);
    output_port("s4_up", 16'(s4_up), 1);
    output_port("s4_down", 16'(s4_down), 1);
    output_port("s2a_drive", 16'(s2a_drive), 1);
    output_port("s2a_shunt", 16'(s2a_shunt), 1);
    output_port("s2a_up", 16'(s2a_up), 1);
    output_port("s2a_down", 16'(s2a_down), 1);
    output_port("s2b_drive", 16'(s2b_drive), 1);
    output_port("s2b_shunt", 16'(s2b_shunt), 1);
    output_port("s2b_up", 16'(s2b_up), 1);
    output_port("s2b_down", 16'(s2b_down), 1);
    output_port("s1_drive", 16'(s1_drive), 1);
    output_port("s1_shunt", 16'(s1_shunt), 1);
    output_port("s1_up", 16'(s1_up), 1);
    output_port("s1_down", 16'(s1_down), 1);
    output_port("bal_code", 16'(bal_code), 8);
    output_port("pu_code", 16'(pu_code), 6);
    output_port("pd_code", 16'(pd_code), 6);
    output_port("drv_en", 16'(drv_en), 1);
    output_port("rep_en", 16'(rep_en), 1);
    output_port("rep_step", 16'(rep_step), 1);
    output_port("comp_swap", 16'(comp_swap), 1);
    output_port("rep_shunt", 16'(rep_shunt), 1);
    output_port("rep_bound", 16'(rep_bound), 1);
    output_port("comp_clk", 16'(comp_clk), 1);
    output_port("rep_pu_code", 16'(rep_pu_code), 6);
    output_port("rep_pd_code", 16'(rep_pd_code), 6);
  endtask

  initial begin
    // power-up with both clocks held still
    #1 por_n = 1'b0;
    #50;
    check_outputs();

    // release and run
    por_n = 1'b1;
    fork
      repeat (400) #1.6 clk_ser = ~clk_ser;
      repeat (200) #3.2 clk_word = ~clk_word;
    join
    check_outputs();

    // every address read back
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #1;
      output_port($sformatf("reg_rdata at %0d", address), reg_rdata, 16);
    end

`ifndef GATE_LEVEL
    $display("case ser16to8 reset: released on rising clk_ser edge %0d after rst_n, on the edge %0d", release_edges,
             release_on_edge);
    if (release_edges != 2 || !release_on_edge) begin
      $display("FAIL: ser16to8's clk_ser flops do not leave reset from their own synchroniser");
      failed_checks = failed_checks + 1;
    end
`endif

    $display("reset.unknown_outputs = %0d", unknown_outputs);
    $display("reset.outputs_checked = %0d", outputs_checked);
    $display("reset.failed_checks = %0d", failed_checks);
    $finish;
  end

endmodule
