`timescale 1ns/1ps

// Settling, stale votes and vote upsets of replica_model on the tt table
module replica_model_tb;

  logic rep_en = 1'b0, rep_step = 1'b0, comp_swap = 1'b0, comp_clk = 1'b0;
  logic [5:0] rep_pu_code = 6'd0, rep_pd_code = 6'd32;
  logic comp_out;
  string table_path;

  replica_model replica (
      .rep_en, .rep_step, .comp_swap, .rep_pu_code, .rep_pd_code, .comp_clk, .comp_out
  );

  // one comparison, clocked gap_ns after the pull-up code is set
  task automatic compare_after(input logic [5:0] code, input realtime gap_ns);
    rep_pu_code = code;
    #(gap_ns);
    comp_clk = 1'b1;
    #20;
    comp_clk = 1'b0;
    #20;
  endtask

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=PATH");
    replica.load_table(table_path);
    #10;
    rep_en = 1'b1;
    #100;

    // code 63 pulls the pin above the upper tap and code 0 leaves it below
    compare_after(6'd0, 0.0);
    $display("settled low: %0d", comp_out);
    compare_after(6'd63, 0.0);
    $display("same edge: %0d", comp_out);
    compare_after(6'd63, 0.0);
    $display("settled high: %0d", comp_out);
    compare_after(6'd0, 1.0);
    $display("after 1.0 ns: %0d", comp_out);
    compare_after(6'd0, 0.0);
    compare_after(6'd63, 3.0);
    $display("after 3.0 ns: %0d", comp_out);

    // comp_out follows its edge by decision_ns
    rep_pu_code = 6'd0;
    #40;
    comp_clk = 1'b1;
    #2.1 $display("output at 2.1 ns: %0d", comp_out);
    #0.2 $display("output at 2.3 ns: %0d", comp_out);
    #20 comp_clk = 1'b0;
    $display("stale votes: %0d", replica.stale_votes);

    // a new run, every vote with one comparison inverted on a steady input
    rep_en = 1'b0;
    #20;
    rep_en = 1'b1;
    rep_pu_code = 6'd63;
    #100;
    replica.upsets = 1'b1;
    for (int frame = 0; frame < 8; frame++) begin
      string places;
      places = "";
      for (int place = 0; place < 4; place++) begin
        comp_clk = 1'b1;
        #20;
        comp_clk = 1'b0;
        #20;
        places = {places, comp_out ? "1" : "0"};
      end
      $display("frame %0d: %s", frame, places);
    end
    $display("stale votes after the run: %0d", replica.stale_votes);
    $finish;
  end

endmodule
