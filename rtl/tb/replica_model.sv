`timescale 1ns/1ps

// Replica legs, reference pins and clocked comparator, from a replica table
module replica_model #(
    parameter int SKIPPED = 1,  // zqcal's SETTLE
    parameter int VOTED = 3     // zqcal's COMPARES
) (
    input  logic       rep_en,
    input  logic       rep_step,
    input  logic       comp_swap,
    input  logic [5:0] rep_pu_code,
    input  logic [5:0] rep_pd_code,
    input  logic       comp_clk,
    output logic       comp_out
);

  // The offset is input-referred at the non-inverting input, in microvolts. A reference
  // is normal, open (no resistor on the pin) or shorted (pin tied to its far rail).
  localparam int NORMAL = 0, OPEN = 1, SHORT = 2;
  integer vdd_uv, tap_hi_uv, tap_lo_uv;
  integer offset_uv = 0;
  integer pu_reference = NORMAL;
  integer pd_reference = NORMAL;
  integer pu_pin_uv[0:63];
  integer pd_pin_uv[0:63];
  bit loaded = 1'b0;

  task automatic table_error(input string path, input string why);
    $display("replica_model: %s: %s", path, why);
    $fatal(1);
  endtask

  task automatic load_table(input string path);
    integer file, count, code, pu_uv, pd_uv, fields;
    bit have_levels;
    string line, extra;

    file = $fopen(path, "r");
    if (file == 0) table_error(path, "can't open the table");

    count = 0;
    have_levels = 1'b0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      extra = "";
      if (!have_levels) begin
        fields = $sscanf(line, "%d %d %d %s", vdd_uv, tap_hi_uv, tap_lo_uv, extra);
        if (fields != 3) table_error(path, {"bad level line: ", line});
        have_levels = 1'b1;
      end else begin
        fields = $sscanf(line, "%d %d %d %s", code, pu_uv, pd_uv, extra);
        if (fields != 3) table_error(path, {"bad code line: ", line});
        if (count > 63 || code != count) table_error(path, {"code out of order: ", line});
        pu_pin_uv[code] = pu_uv;
        pd_pin_uv[code] = pd_uv;
        count = count + 1;
      end
    end
    $fclose(file);

    if (!have_levels) table_error(path, "no level line");
    if (count != 64) table_error(path, "not 64 code lines");
    if (vdd_uv <= 0 || tap_lo_uv <= 0 || tap_hi_uv <= tap_lo_uv || tap_hi_uv >= vdd_uv)
      table_error(path, "levels out of order");
    loaded = 1'b1;
  endtask

  // The pull-down pin falls with code, so it is negated to give a rising curve
  function automatic integer curve(input bit pull_down, input integer code);
    curve = pull_down ? -pd_pin_uv[code] : pu_pin_uv[code];
  endfunction

  // Code of the balance in thousandths of an LSB, by linear interpolation between the two
  // codes around the tap. A tap outside the table gives -1000 or 64000.
  function automatic integer balance_mlsb(input bit pull_down);
    integer code, tap;
    tap = pull_down ? -tap_lo_uv : tap_hi_uv;
    if (curve(pull_down, 0) > tap) return -1000;
    if (curve(pull_down, 63) <= tap) return 64000;
    for (code = 0; code < 63; code = code + 1)
      if (curve(pull_down, code) <= tap && tap < curve(pull_down, code + 1))
        return 1000 * code + 1000 * (tap - curve(pull_down, code))
                             / (curve(pull_down, code + 1) - curve(pull_down, code));
    return 64000;
  endfunction

  // Pin voltages and the comparator's input after the swap switches. A comparison clocked less
  // than decision_ns after the input last changed sees the input from before that change, and
  // comp_out follows each comparison by decision_ns. That is the longest decision time of tx_comp
  // in the zcal bench's offset run at slow (2.17 ns, lower comparator), rounded up.
  realtime decision_ns = 2.2;
  realtime changed_ns = -1.0e9;
  integer pin_uv, tap_uv, reference, next_uv;
  integer input_uv = 0;
  integer settled_uv = 0;

  // The change time is kept in the block that changes the input. In a block of its own it could
  // run after a comparison clocked on the same edge, which would then see the new input.
  always @* begin
    tap_uv = rep_step ? tap_lo_uv : tap_hi_uv;
    reference = rep_step ? pd_reference : pu_reference;
    if (!rep_en || reference == SHORT)
      pin_uv = rep_step ? vdd_uv : 0;
    else if (reference == OPEN)
      pin_uv = rep_step ? 0 : vdd_uv;
    else
      pin_uv = rep_step ? pd_pin_uv[rep_pd_code] : pu_pin_uv[rep_pu_code];
    next_uv = comp_swap ? tap_uv - pin_uv : pin_uv - tap_uv;
    if (next_uv !== input_uv) begin
      if ($realtime - changed_ns >= decision_ns) settled_uv = input_uv;
      input_uv = next_uv;
      changed_ns = $realtime;
    end
  end

  // Votes. Comparisons are counted from the first comp_clk edge of a run in frames of SKIPPED
  // skipped and VOTED voted ones, as zqcal takes them. A comparison clocked within decision_ns
  // of an input change in a voted place is counted in stale_votes. With upsets set, one
  // comparison of every vote is inverted, at a place drawn from a fixed-seed generator.
  bit upsets = 1'b0;
  integer stale_votes = 0;
  integer compare_index = 0;
  integer upset_slot = 0;
  logic [31:0] upset_state = 32'd12345;

  always @(negedge rep_en) compare_index = 0;

  // comparator decides on the rising edge, and its latch holds while comp_clk is low
  initial comp_out = 1'b0;

  // The input is read 10 ps after the edge, once a code change clocked on that same edge has
  // reached it, so the race between the two is always decided the same way.
  always @(posedge comp_clk) begin : compare
    realtime edge_ns;
    integer seen_uv, slot;
    bit stale, decision;
    if (!loaded) begin
      $display("replica_model: comp_clk before a table was loaded");
      $fatal(1);
    end
    edge_ns = $realtime;
    #0.01;

    stale = edge_ns - changed_ns < decision_ns;
    seen_uv = stale ? settled_uv : input_uv;
    decision = seen_uv + offset_uv > 0;

    slot = compare_index % (SKIPPED + VOTED);
    if (slot == 0) begin
      upset_state = upset_state * 32'd1103515245 + 32'd12345;
      upset_slot = SKIPPED + int'(upset_state[30:16] % VOTED);
    end
    if (stale && slot >= SKIPPED) stale_votes = stale_votes + 1;
    if (upsets && slot == upset_slot) decision = !decision;
    compare_index = compare_index + 1;

    comp_out <= #(decision_ns - 0.01) decision;
  end

endmodule
