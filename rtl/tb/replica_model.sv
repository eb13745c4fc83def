`timescale 1ns/1ps

// Replica legs, shunt copy, reference pins and clocked comparator, from a replica table
module replica_model #(
    parameter int SKIPPED = 1,  // zqcal's SETTLE
    parameter int VOTED = 3     // zqcal's COMPARES
) (
    input  logic       rep_en,
    input  logic       rep_step,
    input  logic       comp_swap,
    input  logic       rep_shunt,
    input  logic       rep_bound,
    input  logic [5:0] rep_pu_code,
    input  logic [5:0] rep_pd_code,
    input  logic       comp_clk,
    output logic       comp_out
);

  // Offsets are input-referred at the non-inverting input, in microvolts, offset_uv for the
  // NMOS comparator (pull-up step and the shunt step's bounds) and pd_offset_uv for the PMOS one
  // (pull-down step and the shunt step's zq_pd).
  // A reference is normal, open (no resistor on the pin) or shorted (pin tied to its far rail).
  localparam int NORMAL = 0, OPEN = 1, SHORT = 2;
  integer vdd_uv, tap_hi_uv, tap_lo_uv;
  integer offset_uv = 0;
  integer pd_offset_uv = 0;
  integer pu_reference = NORMAL;
  integer pd_reference = NORMAL;
  integer pu_pin_uv[0:63];
  integer pd_pin_uv[0:63];
  bit loaded = 1'b0;

  // Shunt step: both pins over the table's window of code pairs, and the two bound taps. A shunt
  // fault is an open shunt copy (zq_pu as in the pull-up step and zq_pd as in the pull-down
  // step), bound taps swapped, or a comparator stuck high through the step.
  localparam int SWAPPED = 2, STUCK = 3;
  integer tap_weak_uv, tap_strong_uv;
  integer table_loads = 0;
  integer shunt_pin_uv[0:63][0:63];
  integer shunt_pd_pin_uv[0:63][0:63];
  bit shunt_known[0:63][0:63];
  integer shunt_fault = NORMAL;
  bit have_shunt_taps;

  // Codes outside the window are counted, and the nearest pair of the window stands in for them,
  // so a search that went wrong still ends and shows in the count.
  integer outside_window = 0;
  integer window_pu_low, window_pu_high, window_pd_low, window_pd_high;

  task automatic table_error(input string path, input string why);
    $display("replica_model: %s: %s", path, why);
    $fatal(1);
  endtask

  task automatic load_table(input string path);
    integer file, count, code, pu_uv, pd_uv, fields, pd_code_read;
    bit have_levels;
    string line, extra;

    file = $fopen(path, "r");
    if (file == 0) table_error(path, "can't open the table");

    count = 0;
    have_levels = 1'b0;
    have_shunt_taps = 1'b0;
    window_pu_low = 64;
    window_pu_high = -1;
    window_pd_low = 64;
    window_pd_high = -1;
    for (integer pu = 0; pu < 64; pu++)
      for (integer pd = 0; pd < 64; pd++) shunt_known[pu][pd] = 1'b0;
    while ($fgets(line, file) != 0) begin
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      extra = "";
      if (line.substr(0, 5) == "shunt ") begin
        if (count != 64) table_error(path, {"shunt line before the 64 code lines: ", line});
        if (!have_shunt_taps) begin
          fields = $sscanf(line, "shunt %d %d %s", tap_weak_uv, tap_strong_uv, extra);
          if (fields != 2) table_error(path, {"bad shunt tap line: ", line});
          have_shunt_taps = 1'b1;
        end else begin
          fields = $sscanf(line, "shunt %d %d %d %d %s", code, pd_code_read, pu_uv, pd_uv, extra);
          if (fields != 4 || code < 0 || code > 63 || pd_code_read < 0 || pd_code_read > 63)
            table_error(path, {"bad shunt line: ", line});
          if (shunt_known[code][pd_code_read]) table_error(path, {"shunt pair twice: ", line});
          shunt_pin_uv[code][pd_code_read] = pu_uv;
          shunt_pd_pin_uv[code][pd_code_read] = pd_uv;
          shunt_known[code][pd_code_read] = 1'b1;
          if (code < window_pu_low) window_pu_low = code;
          if (code > window_pu_high) window_pu_high = code;
          if (pd_code_read < window_pd_low) window_pd_low = pd_code_read;
          if (pd_code_read > window_pd_high) window_pd_high = pd_code_read;
        end
        continue;
      end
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
    table_loads = table_loads + 1;

    if (!have_levels) table_error(path, "no level line");
    if (count != 64) table_error(path, "not 64 code lines");
    if (!have_shunt_taps || window_pu_high < 0) table_error(path, "no shunt step rows");
    for (integer pu = window_pu_low; pu <= window_pu_high; pu++)
      for (integer pd = window_pd_low; pd <= window_pd_high; pd++)
        if (!shunt_known[pu][pd]) table_error(path, "the shunt rows are not a full window");
    if (vdd_uv <= 0 || tap_lo_uv <= 0 || tap_hi_uv <= tap_lo_uv || tap_hi_uv >= vdd_uv)
      table_error(path, "levels out of order");
    if (tap_strong_uv <= tap_lo_uv || tap_weak_uv <= tap_strong_uv || tap_weak_uv >= vdd_uv)
      table_error(path, "shunt taps out of order");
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

  // Whether a search with the given offset finds both flip points inside the code range, where
  // each polarity's decision must turn between code 0 and code 63
  function automatic bit search_in_range(input bit pull_down, input integer offset);
    integer tap, margin;
    tap = pull_down ? -tap_lo_uv : tap_hi_uv;
    margin = offset < 0 ? -offset : offset;
    search_in_range = curve(pull_down, 0) - tap < -margin && curve(pull_down, 63) - tap > margin;
  endfunction

  // zq_pu in the shunt step at codes pu and pd, against the weak or the strong bound
  function automatic integer shunt_margin_uv(input integer pu, input integer pd, input bit strong_bound);
    shunt_margin_uv = shunt_pin_uv[pu][pd] - (strong_bound ? tap_strong_uv : tap_weak_uv);
  endfunction

  // zq_pd in the shunt step at codes pu and pd, against tap_lo
  function automatic integer shunt_pd_margin_uv(input integer pu, input integer pd);
    shunt_pd_margin_uv = shunt_pd_pin_uv[pu][pd] - tap_lo_uv;
  endfunction

  // The track that zqcal's shunt step must pick on codes pu and pd with the present offset: a bound
  // is passed only where the decisions of both comp_swap polarities agree.
  function automatic integer expected_track(input integer pu, input integer pd);
    integer pin;
    bit weak_straight, weak_swapped, strong_straight, strong_swapped;
    if (!shunt_known[pu][pd]) return -1;
    pin = shunt_pin_uv[pu][pd];
    weak_straight = pin - tap_weak_uv + offset_uv > 0;
    weak_swapped = !(tap_weak_uv - pin + offset_uv > 0);
    strong_straight = pin - tap_strong_uv + offset_uv > 0;
    strong_swapped = !(tap_strong_uv - pin + offset_uv > 0);
    if (weak_straight && weak_swapped) return 2;
    if (!strong_straight && !strong_swapped) return 1;
    return 0;
  endfunction

  // Pin voltages and the comparator's input after the swap switches. A comparison clocked less
  // than decision_ns after the input last changed sees the input from before that change, and
  // comp_out follows each comparison by decision_ns. That is the longest decision time of tx_comp
  // in the zcal bench's offset run at slow (2.17 ns, lower comparator), rounded up.
  realtime decision_ns = 2.2;
  realtime changed_ns = -1.0e9;
  integer pin_uv, tap_uv, reference, next_uv, window_pu, window_pd;
  integer input_uv = 0;
  integer settled_uv = 0;

  // The change time is kept in the block that changes the input. In a block of its own it could
  // run after a comparison clocked on the same edge, which would then see the new input.
  // The table's arrays stay out of the sensitivity list, and table_loads stands for them: with
  // the arrays in it (always @*), Icarus took 6.7 s for one search of zqsearch_tb instead of 0.1 s.
  always @(rep_en, rep_step, rep_shunt, rep_bound, rep_pu_code, rep_pd_code, comp_swap, shunt_fault,
           pu_reference, pd_reference, vdd_uv, tap_hi_uv, tap_lo_uv, tap_weak_uv, tap_strong_uv,
           table_loads) begin
    tap_uv = rep_step ? tap_lo_uv : tap_hi_uv;
    reference = rep_step ? pd_reference : pu_reference;
    // In the shunt step rep_step selects the PMOS comparator on zq_pd and tap_lo, which the bound
    // select does not move.
    if (rep_en && rep_shunt) begin
      if (!rep_step) tap_uv = (rep_bound ^ (shunt_fault == SWAPPED)) ? tap_strong_uv : tap_weak_uv;
      if (shunt_fault == OPEN)
        pin_uv = rep_step ? pd_pin_uv[rep_pd_code] : pu_pin_uv[rep_pu_code];
      else if (shunt_known[rep_pu_code][rep_pd_code])
        pin_uv = rep_step ? shunt_pd_pin_uv[rep_pu_code][rep_pd_code] : shunt_pin_uv[rep_pu_code][rep_pd_code];
      else begin
        outside_window = outside_window + 1;
        window_pu = rep_pu_code < window_pu_low ? window_pu_low : rep_pu_code > window_pu_high ? window_pu_high
                    : rep_pu_code;
        window_pd = rep_pd_code < window_pd_low ? window_pd_low : rep_pd_code > window_pd_high ? window_pd_high
                    : rep_pd_code;
        pin_uv = rep_step ? shunt_pd_pin_uv[window_pu][window_pd] : shunt_pin_uv[window_pu][window_pd];
      end
    end else if (!rep_en || reference == SHORT)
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
    decision = seen_uv + (rep_step ? pd_offset_uv : offset_uv) > 0;

    slot = compare_index % (SKIPPED + VOTED);
    if (slot == 0) begin
      upset_state = upset_state * 32'd1103515245 + 32'd12345;
      upset_slot = SKIPPED + int'(upset_state[30:16] % VOTED);
    end
    if (stale && slot >= SKIPPED) stale_votes = stale_votes + 1;
    if (upsets && slot == upset_slot) decision = !decision;
    if (shunt_fault == STUCK && rep_shunt) decision = 1'b1;
    compare_index = compare_index + 1;

    comp_out <= #(decision_ns - 0.01) decision;
  end

endmodule
