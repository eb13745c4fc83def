`timescale 1ns/1ps

// ZQ calibration of the pull-up and pull-down codes on the replica legs. Each step runs a
// 6-bit successive approximation on the replica's own code and then walks one LSB at a time
// until the comparator decision flips, once with each comp_swap polarity. The centre of the
// two flip points is kept, which cancels the comparator offset. A third step holds both codes,
// puts the shunt copy between the pins and compares zq_pu with the weak and then the strong
// bound, each in both polarities, to pick the shunt track. It ends on the PMOS comparator, where
// zq_pd must sit above tap_lo, which an open shunt copy would leave at the pull-down balance. The
// driver codes and the track take the results on one edge, and only after all three steps passed.
module zqcal #(
    parameter int COMPARES = 3,  // comparisons per decision, majority vote
    parameter int SETTLE = 1     // comp_clk periods skipped after each change
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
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
    output logic       pu_busy,
    output logic       pd_busy,
    output logic       shunt_busy,
    output logic [1:0] track,
    output logic       done,
    output logic       fail
);

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [1:0] NOMINAL = 2'd0, STRONG = 2'd1, WEAK = 2'd2;
  localparam int WAIT_BITS = $clog2(SETTLE + 2);
  localparam int COUNT_BITS = $clog2(COMPARES + 1);
  localparam logic [WAIT_BITS-1:0] WAIT_START = WAIT_BITS'(SETTLE);
  localparam logic [COUNT_BITS-1:0] LAST_COMPARE = COUNT_BITS'(COMPARES - 1);

  // SETTLE of zero would use the comparison clocked on the edge that changed the code
  if (SETTLE < 1 || COMPARES < 1) begin : g_bad_parameter
    $error("zqcal needs SETTLE >= 1 and COMPARES >= 1");
  end

  // comparator decision synchroniser
  logic comp_meta, comp_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_meta <= 1'b0;
      comp_sync <= 1'b0;
    end else begin
      comp_meta <= comp_out;
      comp_sync <= comp_meta;
    end
  end

  // state
  logic [2:0] phase, phase_next;
  logic busy, busy_next;
  logic step, step_next;
  logic swap, swap_next;
  logic tracking, tracking_next;
  logic first_move, first_move_next;
  logic last_raise, last_raise_next;
  logic [2:0] bit_index, bit_index_next;
  logic [WAIT_BITS-1:0] wait_count, wait_count_next;
  logic [COUNT_BITS-1:0] compare_count, compare_count_next;
  logic [COUNT_BITS-1:0] votes, votes_next;
  logic [5:0] first_flip, first_flip_next;
  logic [5:0] rep_pu_next, rep_pd_next, pu_next, pd_next;
  logic done_next, fail_next, comp_clk_next;
  logic shunt, shunt_next, bound, bound_next;
  logic first_above, first_above_next, weak_straight, weak_straight_next, weak_swapped, weak_swapped_next;
  logic offset_positive, offset_positive_next, offset_negative, offset_negative_next;
  logic [1:0] track_next, shunt_track, shunt_track_next;

  // search step
  logic tick, sample, decided, raise, decision;
  logic [COUNT_BITS:0] vote_total;
  logic [5:0] code, kept, code_next;
  logic [5:0] flip, result;
  logic flip_found, end_hit;
  logic above, pd_above, weak_above, weak_split, strong_below, strong_split, split_by_offset, shunt_fail;
  logic [1:0] found_track;

  always_comb begin
    tick = busy && phase == 3'd7;
    sample = tick && wait_count == '0;
    decided = sample && compare_count == LAST_COMPARE;

    // A high pin means a strong pull-up in the pull-up step and a weak pull-down in the
    // pull-down step, and comp_swap inverts the decision.
    raise = comp_sync ^ swap ^ ~step;
    vote_total = {1'b0, votes} + (COUNT_BITS + 1)'(raise);
    decision = 32'(vote_total) * 2 > COMPARES;

    code = step ? rep_pd_code : rep_pu_code;
    kept = decision ? code : code & ~(6'd1 << bit_index);
    flip = decision ? code + 6'd1 : code;
    flip_found = tracking && !first_move && decision != last_raise;
    end_hit = tracking && !flip_found && (decision ? code == 6'd63 : code == 6'd0);
    result = 6'((7'(first_flip) + 7'(flip)) >> 1);

    // Shunt step: above means zq_pu above the bound tap, or zq_pd above tap_lo in the last two
    // decisions. A bound is passed only where both polarities agree, so a pin within the offset of
    // a bound leaves the track nominal, even where that holds at both bounds. Passing both bounds
    // at once can't come from working taps and fails the step. So does a split at both bounds that
    // the offset the pull-up step saw on this comparator can't explain, which is how a comparator
    // or tap that ignores its input shows. zq_pd must then read above tap_lo in both polarities.
    above = step ? decision : !decision;
    pd_above = first_above && above;
    weak_above = weak_straight && weak_swapped;
    weak_split = weak_straight != weak_swapped;
    strong_below = !first_above && !above;
    strong_split = first_above != above;
    split_by_offset = weak_straight == first_above && (first_above ? offset_positive : offset_negative);
    shunt_fail = (weak_above && strong_below) || (weak_split && strong_split && !split_by_offset);
    found_track = weak_above ? WEAK : strong_below ? STRONG : NOMINAL;

    if (!tracking)
      code_next = bit_index == 3'd0 ? kept : kept | (6'd1 << (bit_index - 3'd1));
    else
      code_next = decision ? code + 6'd1 : code - 6'd1;

    busy_next = busy;
    step_next = step;
    swap_next = swap;
    tracking_next = tracking;
    first_move_next = first_move;
    last_raise_next = last_raise;
    bit_index_next = bit_index;
    wait_count_next = wait_count;
    compare_count_next = compare_count;
    votes_next = votes;
    first_flip_next = first_flip;
    rep_pu_next = rep_pu_code;
    rep_pd_next = rep_pd_code;
    pu_next = pu_code;
    pd_next = pd_code;
    track_next = track;
    shunt_track_next = shunt_track;
    shunt_next = shunt;
    bound_next = bound;
    first_above_next = first_above;
    weak_straight_next = weak_straight;
    weak_swapped_next = weak_swapped;
    offset_positive_next = offset_positive;
    offset_negative_next = offset_negative;
    done_next = done;
    fail_next = fail;

    if (busy && abort) begin
      busy_next = 1'b0;
      fail_next = 1'b1;
    end else if (!busy && start && !abort) begin
      busy_next = 1'b1;
      step_next = 1'b0;
      swap_next = 1'b0;
      tracking_next = 1'b0;
      bit_index_next = 3'd5;
      wait_count_next = WAIT_START;
      compare_count_next = '0;
      votes_next = '0;
      rep_pu_next = MID_CODE;
      shunt_next = 1'b0;
      bound_next = 1'b0;
      done_next = 1'b0;
      fail_next = 1'b0;
    end else if (tick && wait_count != '0) begin
      wait_count_next = wait_count - 1'b1;
    end else if (sample && !decided) begin
      compare_count_next = compare_count + 1'b1;
      votes_next = votes + COUNT_BITS'(raise);
    end else if (decided) begin
      wait_count_next = WAIT_START;
      compare_count_next = '0;
      votes_next = '0;

      if (shunt) begin
        if (!swap) begin
          first_above_next = above;
          swap_next = 1'b1;
        end else if (!bound) begin
          weak_straight_next = first_above;
          weak_swapped_next = above;
          bound_next = 1'b1;
          swap_next = 1'b0;
        end else if (!step) begin
          if (shunt_fail) begin
            busy_next = 1'b0;
            fail_next = 1'b1;
          end else begin
            // on to zq_pd against tap_lo on the PMOS comparator
            shunt_track_next = found_track;
            step_next = 1'b1;
            swap_next = 1'b0;
          end
        end else if (!pd_above) begin
          busy_next = 1'b0;
          fail_next = 1'b1;
        end else begin
          pu_next = rep_pu_code;
          pd_next = rep_pd_code;
          track_next = shunt_track;
          busy_next = 1'b0;
          done_next = 1'b1;
        end
      end else if (end_hit) begin
        busy_next = 1'b0;
        fail_next = 1'b1;
      end else if (flip_found && !swap) begin
        // offset of the other sign
        first_flip_next = flip;
        swap_next = 1'b1;
        tracking_next = 1'b0;
        bit_index_next = 3'd5;
        if (step) rep_pd_next = MID_CODE;
        else rep_pu_next = MID_CODE;
      end else if (flip_found && !step) begin
        rep_pu_next = result;
        rep_pd_next = MID_CODE;
        step_next = 1'b1;
        swap_next = 1'b0;
        tracking_next = 1'b0;
        bit_index_next = 3'd5;
        // A positive offset puts the flip with comp_swap low below the one with it high. Two
        // codes apart, quantisation alone can't account for the order.
        offset_positive_next = 7'(flip) >= 7'(first_flip) + 7'd2;
        offset_negative_next = 7'(first_flip) >= 7'(flip) + 7'd2;
      end else if (flip_found) begin
        // both codes found, on to the shunt step on the NMOS comparator
        rep_pd_next = result;
        shunt_next = 1'b1;
        bound_next = 1'b0;
        step_next = 1'b0;
        swap_next = 1'b0;
      end else begin
        if (!tracking && bit_index == 3'd0) begin
          tracking_next = 1'b1;
          first_move_next = 1'b1;
        end else begin
          first_move_next = 1'b0;
        end
        if (tracking) last_raise_next = decision;
        if (!tracking) bit_index_next = bit_index - 3'd1;
        if (step) rep_pd_next = code_next;
        else rep_pu_next = code_next;
      end
    end

    // comp_clk is high for the first half of each eight-cycle period and stops between runs
    phase_next = busy_next ? phase + 3'd1 : 3'd7;
    comp_clk_next = busy_next && phase_next < 3'd4;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 3'd7;
      busy <= 1'b0;
      step <= 1'b0;
      swap <= 1'b0;
      tracking <= 1'b0;
      first_move <= 1'b0;
      last_raise <= 1'b0;
      bit_index <= 3'd5;
      wait_count <= '0;
      compare_count <= '0;
      votes <= '0;
      first_flip <= '0;
      rep_pu_code <= MID_CODE;
      rep_pd_code <= MID_CODE;
      pu_code <= MID_CODE;
      pd_code <= MID_CODE;
      track <= NOMINAL;
      shunt_track <= NOMINAL;
      shunt <= 1'b0;
      bound <= 1'b0;
      first_above <= 1'b0;
      weak_straight <= 1'b0;
      weak_swapped <= 1'b0;
      offset_positive <= 1'b0;
      offset_negative <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      comp_clk <= 1'b0;
    end else begin
      phase <= phase_next;
      busy <= busy_next;
      step <= step_next;
      swap <= swap_next;
      tracking <= tracking_next;
      first_move <= first_move_next;
      last_raise <= last_raise_next;
      bit_index <= bit_index_next;
      wait_count <= wait_count_next;
      compare_count <= compare_count_next;
      votes <= votes_next;
      first_flip <= first_flip_next;
      rep_pu_code <= rep_pu_next;
      rep_pd_code <= rep_pd_next;
      pu_code <= pu_next;
      pd_code <= pd_next;
      track <= track_next;
      shunt_track <= shunt_track_next;
      shunt <= shunt_next;
      bound <= bound_next;
      first_above <= first_above_next;
      weak_straight <= weak_straight_next;
      weak_swapped <= weak_swapped_next;
      offset_positive <= offset_positive_next;
      offset_negative <= offset_negative_next;
      done <= done_next;
      fail <= fail_next;
      comp_clk <= comp_clk_next;
    end
  end

  assign rep_en = busy;
  assign rep_step = step;
  assign comp_swap = swap;
  assign rep_shunt = busy && shunt;
  assign rep_bound = busy && shunt && bound;
  assign pu_busy = busy && !step && !shunt;
  assign pd_busy = busy && step && !shunt;
  assign shunt_busy = busy && shunt;

endmodule
