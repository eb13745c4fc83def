`timescale 1ns/1ps

// Settling, stale votes, vote upsets and the shunt step of replica_model on the tt table
module replica_model_tb;

  logic rep_en = 1'b0, rep_step = 1'b0, comp_swap = 1'b0, comp_clk = 1'b0;
  logic rep_shunt = 1'b0, rep_bound = 1'b0;
  logic [5:0] rep_pu_code = 6'd0, rep_pd_code = 6'd32;
  logic comp_out;
  string table_path;
  integer range_offsets[6] = '{48000, 48400, -48400, 53000, -53000, 53400};

  replica_model replica (
      .rep_en, .rep_step, .comp_swap, .rep_shunt, .rep_bound, .rep_pu_code, .rep_pd_code, .comp_clk,
      .comp_out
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

  // one settled comparison in the shunt step against the given bound and swap
  task automatic shunt_compare(input logic bound, input logic swap, input string name);
    rep_bound = bound;
    comp_swap = swap;
    #40;
    comp_clk = 1'b1;
    #20;
    comp_clk = 1'b0;
    #20;
    $display("%s: %0d", name, comp_out);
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
    replica.upsets = 1'b0;

    // shunt step on the tt balance codes, whose pin sits between the bounds
    rep_pu_code = 6'd26;
    rep_pd_code = 6'd21;
    rep_shunt = 1'b1;
    $display("expected track: %0d", replica.expected_track(26, 21));
    shunt_compare(1'b0, 1'b0, "weak straight");
    shunt_compare(1'b0, 1'b1, "weak swapped");
    shunt_compare(1'b1, 1'b0, "strong straight");
    shunt_compare(1'b1, 1'b1, "strong swapped");
    replica.offset_uv = -30000;
    shunt_compare(1'b1, 1'b0, "strong with offset");
    $display("expected track with offset: %0d", replica.expected_track(26, 21));
    replica.offset_uv = 0;
    replica.shunt_fault = 1;
    shunt_compare(1'b0, 1'b0, "open copy");
    replica.shunt_fault = 3;
    shunt_compare(1'b0, 1'b1, "stuck swapped");
    replica.shunt_fault = 0;

    // zq_pd on the PMOS comparator, against tap_lo whichever bound is selected. The NMOS offset
    // must not reach it.
    rep_step = 1'b1;
    replica.offset_uv = 30000;
    replica.pd_offset_uv = 12000;
    shunt_compare(1'b0, 1'b0, "pd straight");
    shunt_compare(1'b1, 1'b1, "pd swapped");
    replica.pd_offset_uv = -12000;
    shunt_compare(1'b1, 1'b0, "pd straight low");
    shunt_compare(1'b0, 1'b1, "pd swapped low");
    // an open copy leaves zq_pd at the pull-down balance, 0.6 mV below tap_lo at code 21
    replica.offset_uv = 0;
    replica.pd_offset_uv = 0;
    replica.shunt_fault = 1;
    shunt_compare(1'b1, 1'b0, "pd open straight");
    shunt_compare(1'b1, 1'b1, "pd open swapped");
    replica.pd_offset_uv = 2000;
    shunt_compare(1'b1, 1'b0, "pd open straight offset");
    shunt_compare(1'b1, 1'b1, "pd open swapped offset");
    replica.pd_offset_uv = 0;
    replica.shunt_fault = 0;
    rep_step = 1'b0;

    // codes outside the table's window are counted and read as the window's nearest pair
    $display("outside before: %0d", replica.outside_window);
    rep_pu_code = 6'd60;
    shunt_compare(1'b0, 1'b1, "outside swapped");
    $display("outside after: %0d", replica.outside_window);

    // each comparator with its own offset, on the tt pull-down pin at code 21 (0.6 mV below its tap)
    rep_shunt = 1'b0;
    rep_step = 1'b1;
    rep_pd_code = 6'd21;
    replica.offset_uv = 2000;
    shunt_compare(1'b0, 1'b0, "pull-down with the nmos offset");
    replica.offset_uv = 0;
    replica.pd_offset_uv = 2000;
    shunt_compare(1'b0, 1'b0, "pull-down with the pmos offset");
    replica.pd_offset_uv = 0;
    rep_step = 1'b0;

    // the tt pin at 26/21 against each bound, and the offsets each search can cancel
    $display("weak margin: %0d", replica.shunt_margin_uv(26, 21, 1'b0));
    $display("strong margin: %0d", replica.shunt_margin_uv(26, 21, 1'b1));
    $display("pull-down margin in the shunt step: %0d", replica.shunt_pd_margin_uv(26, 21));
    foreach (range_offsets[index]) begin
      $display("pull-up range %0d: %0d", range_offsets[index], replica.search_in_range(1'b0, range_offsets[index]));
      $display("pull-down range %0d: %0d", range_offsets[index], replica.search_in_range(1'b1, range_offsets[index]));
    end
    $finish;
  end

endmodule
