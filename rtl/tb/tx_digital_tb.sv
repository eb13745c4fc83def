`timescale 1ns/1ps

// Self-checking bench of tx_digital closed around the replica model
module tx_digital_tb;

  localparam logic [2:0] SETTLE = 3'd0, CAL_START = 3'd1, REPLICA_OFF = 3'd4, DRIVER_ON = 3'd5, ERROR = 3'd6,
                         CAL_SHUNT = 3'd7;
  localparam logic [3:0] CONTROL = 4'h0, DEEMPH = 4'h1, OVERRIDE = 4'h3, CODES = 4'h4, STATUS = 4'h6,
                         ERROR_COUNT = 4'h7, UNMAPPED = 4'hc;
  localparam logic [2:0] OFF = 3'd0, DRIVE = 3'd1, SHUNT = 3'd2, SPLIT_UP = 3'd3, SPLIT_DOWN = 3'd4;
  localparam int NORMAL = 0, OPEN = 1, SHORT = 2;
  localparam int SWAPPED = 2, STUCK = 3;
  localparam int RESET_CODE = 32;
  localparam int BRING_UP_LIMIT = 20000;
  localparam longint CK_LIMIT = 64'd20_000_000;

  // CONTROL for runs that need no data. The constant FIXED_WORD 0x0000 keeps the data path still,
  // which makes these runs much faster in Icarus.
  localparam logic [15:0] QUIET = 16'h000e;

  integer failures = 0;
  integer cal_fail_cases = 0;

  // The bench's ck runs all the time, and the divider chain is held in reset by por_n
  // through two flip-flops on ck, as tx_clkbuf and tx_div2 do. clk_word stops with it.
  logic ck = 1'b0, ck2 = 1'b0, clk_ser = 1'b0, clk_word = 1'b0;
  logic por_n;
  logic [1:0] release_pipe = '0;
  logic dividers_run;
  integer word_edges_in_reset = 0;
  longint ck_edges = 0;

  always #0.4 ck = ~ck;

  always @(posedge ck or negedge por_n) begin
    if (!por_n) release_pipe <= '0;
    else release_pipe <= {release_pipe[0], 1'b1};
  end

  assign dividers_run = release_pipe[1];

  always @(posedge ck or negedge dividers_run)
    if (!dividers_run) ck2 <= 1'b0;
    else ck2 <= #0.1 ~ck2;

  always @(posedge ck2 or negedge dividers_run)
    if (!dividers_run) clk_ser <= 1'b0;
    else clk_ser <= #0.1 ~clk_ser;

  always @(posedge clk_ser or negedge dividers_run)
    if (!dividers_run) clk_word <= 1'b0;
    else clk_word <= #0.1 ~clk_word;

  always @(posedge clk_word) if (!por_n) word_edges_in_reset = word_edges_in_reset + 1;

  // count, not time, bounds the bench
  always @(posedge ck) begin
    ck_edges = ck_edges + 1;
    if (ck_edges > CK_LIMIT) begin
      $display("tx_digital_tb: no end within %0d ck cycles", CK_LIMIT);
      $fatal(1);
    end
  end

  tx_harness #(.CAL_TIMEOUT(8192)) lane (.clk_word, .clk_ser, .por_n);
  // The short instance runs with the lane's first bring-ups and is held in reset after its case.
  bit short_enable = 1'b1;
  logic short_por_n;
  assign short_por_n = por_n && short_enable;
  tx_harness #(.CAL_TIMEOUT(200)) short_timeout (.clk_word, .clk_ser, .por_n(short_por_n));

  // An ordinary step of 16 decisions (512 cycles) passes within 768 cycles, and a step that
  // starts its tracking from the far end of the code range does not. The instance is held in
  // reset outside its own cases to keep the bench fast.
  bit late_enable = 1'b0;
  logic late_por_n;
  assign late_por_n = por_n && late_enable;
  tx_harness #(.CAL_TIMEOUT(768)) late_timeout (.clk_word, .clk_ser, .por_n(late_por_n));

  // The shunt step takes six decisions (192 cycles), so a shunt time-out of 96 cycles ends it.
  bit shunt_enable = 1'b0;
  logic shunt_por_n;
  assign shunt_por_n = por_n && shunt_enable;
  tx_harness #(.SHUNT_TIMEOUT(96)) shunt_timeout (.clk_word, .clk_ser, .por_n(shunt_por_n));

  // Seq spends 513 cycles in the pull-up step (zqcal's 512 and the one it takes to see the
  // pull-down step start) and 192 in the shunt step, so with these time-outs both steps end on
  // the last cycle of their time-out, and one cycle less times each out.
  localparam int PULL_UP_CYCLES = 513;
  localparam int SHUNT_CYCLES = 192;
  bit last_enable = 1'b0;
  logic last_por_n;
  assign last_por_n = por_n && last_enable;
  tx_harness #(.CAL_TIMEOUT(PULL_UP_CYCLES), .SHUNT_TIMEOUT(SHUNT_CYCLES)) last_cycle (
      .clk_word, .clk_ser, .por_n(last_por_n));
  tx_harness #(.CAL_TIMEOUT(PULL_UP_CYCLES - 1)) pull_up_short (.clk_word, .clk_ser, .por_n(last_por_n));
  tx_harness #(.SHUNT_TIMEOUT(SHUNT_CYCLES - 1)) shunt_short (.clk_word, .clk_ser, .por_n(last_por_n));

  // checks
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic bit near_balance(input integer code, input integer balance_mlsb);
    near_balance = 1000 * code - balance_mlsb <= 1000 && balance_mlsb - 1000 * code <= 1000;
  endfunction

  task automatic power_on();
    por_n = 1'b0;
    word_edges_in_reset = 0;
    #100;
    check(word_edges_in_reset == 0, "clk_word ran while por_n was low");
    por_n = 1'b1;
  endtask

  // our own reading of the decode table, its tracks and the swing field
  logic [17:0] rows[0:50];
  logic [7:0] balance_rows[0:50];

  // The track that the codes took before the shunt step existed. The bench writes it as the
  // override track of an override pair, so the pairs still reach every block of the table.
  function automatic integer track_block(input integer pu, input integer pd);
    if (pu < 18) return 1;
    if (pu - pd >= 11) return 2;
    return 0;
  endfunction

  // Icarus 13 crashes on a return inside two nested loops, so the flag is kept instead.
  function automatic bit buildable(input integer setting, input logic [2:0] swing);
    logic [4:0] parked;
    if (setting > 16) return 1'b0;
    parked = {1'b0, swing[2], 1'b0, swing[1], swing[0]};
    buildable = 1'b1;
    for (int block = 0; block < 3; block++)
      for (int segment = 0; segment < 5; segment++)
        if (parked[4-segment] && rows[17*block+setting][14-3*segment -: 3] != DRIVE) buildable = 1'b0;
  endfunction

  function automatic logic [20:0] expected_enables(input integer setting, input logic [2:0] swing,
                                                   input integer track);
    logic [4:0] parked;
    logic [2:0] mode;
    logic [17:0] row;
    integer base;
    parked = {1'b0, swing[2], 1'b0, swing[1], swing[0]};
    row = rows[17*track+setting];
    expected_enables = '0;
    expected_enables[0] = row[17:15] == DRIVE;
    for (int segment = 0; segment < 5; segment++) begin
      mode = row[14-3*segment -: 3];
      base = 1 + 4 * segment;
      if (parked[4-segment]) expected_enables[base+1] = 1'b1;
      else if (mode != OFF) begin
        expected_enables[base] = 1'b1;
        if (mode == SHUNT) expected_enables[base+1] = 1'b1;
        if (mode == SPLIT_UP) expected_enables[base+2] = 1'b1;
        if (mode == SPLIT_DOWN) expected_enables[base+3] = 1'b1;
      end
    end
  endfunction

  function automatic logic [7:0] expected_balance(input integer setting, input integer track);
    expected_balance = balance_rows[17*track+setting];
  endfunction

  // override codes with the track of their codes
  function automatic logic [15:0] override_word(input integer pu, input integer pd);
    override_word = 16'((track_block(pu, pd) << 14) | (pd << 8) | pu);
  endfunction

  // pull-up and pull-down override codes
  integer track_pu[10];
  integer track_pd[10];

  string tables[3];
  string corners[3];
  string cold_table;
  integer offsets[3];

  // calibration failures
  localparam logic [2:0] CAL_PU = 3'd2, CAL_PD = 3'd3;
  localparam logic [3:0] REPLICA = 4'h5;

  // A reference fault sends every decision of its step the same way, so the step ends on its
  // first tracking decision after the six of the SAR. A decision takes SETTLE + COMPARES = 4
  // comp_clk periods of 8 clk_word cycles, so the step lasts 7 x 32 = 224 cycles, and we allow
  // one decision more.
  localparam int FAULT_STEP_LIMIT = 8 * 32;
  localparam int SHUNT_STEP_LIMIT = 5 * 32;

  // An open shunt copy passes both bounds as the weak track and fails on zq_pd in the step's last
  // two decisions, so it must end after the fourth decision and within one decision more than six.
  localparam int OPEN_COPY_FIRST = 4 * 32;
  localparam int OPEN_COPY_LIMIT = 7 * 32;

  // cycles the lane spends in one calibration step, and the state it goes to next
  task automatic step_length(input logic [2:0] step, output integer length, output logic [2:0] after);
    length = 0;
    after = step;
    for (int count = 0; count < BRING_UP_LIMIT && after == step; count++) begin
      @(posedge clk_word);
      #0.5;
      if (lane.dut.seq_state == step) length = length + 1;
      else if (length > 0) after = lane.dut.seq_state;
    end
  endtask

  // checker and decode cases
  localparam logic [3:0] FIXED_WORD = 4'h2;
  localparam int LOCK_LOST = 6;
  localparam int INVERT = 6;
  localparam int CHECK_WORDS = 200;

  function automatic logic [15:0] control_word(input integer mode, input integer invert);
    control_word = 16'(2 | ((mode > 3 ? 3 : mode) << 2) | (invert << INVERT));
  endfunction

  function automatic string mode_name(input integer mode, input integer invert, input logic [15:0] fixed);
    case (mode)
      0: mode_name = "PRBS7";
      1: mode_name = "PRBS15";
      2: mode_name = "PRBS31";
      default: mode_name = $sformatf("FIXED %h", fixed);
    endcase
    if (invert && mode < 3) mode_name = {mode_name, " inverted"};
  endfunction

  // Words locked out of CHECK_WORDS, sampled after each clk_word edge
  task automatic count_locked(output integer locked_words);
    locked_words = 0;
    for (int count = 0; count < CHECK_WORDS; count++) begin
      @(posedge clk_word);
      #0.5;
      if (lane.dut.chk_locked) locked_words = locked_words + 1;
    end
  endtask

  // Edge-by-edge watch of the driver. After every clk_word edge the enables must be the row of the
  // track that the driver has with its codes at that edge. A change of codes or track counts once
  // per edge, and a track change once more as a bound crossed.
  bit watching = 1'b0;
  integer code_changes = 0, bound_crossings = 0;
  logic [5:0] watched_pu, watched_pd;
  logic [1:0] watched_track;

  always @(posedge clk_word) begin
    if (watching) begin
      #0.5;
      check(lane.enables === expected_enables(lane.dut.setting, lane.dut.swing, lane.dut.track_code),
            $sformatf("codes %0d/%0d setting %0d: enables %b are not the row of the codes", lane.pu_code,
                      lane.pd_code, lane.dut.setting, lane.enables));
      check(lane.bal_code === expected_balance(lane.dut.setting, lane.dut.track_code),
            $sformatf("codes %0d/%0d setting %0d: balance code %b is not the table's", lane.pu_code,
                      lane.pd_code, lane.dut.setting, lane.bal_code));
      if (lane.pu_code != watched_pu || lane.pd_code != watched_pd || lane.dut.track_code != watched_track) begin
        code_changes = code_changes + 1;
        if (lane.dut.track_code != watched_track) bound_crossings = bound_crossings + 1;
        watched_pu = lane.pu_code;
        watched_pd = lane.pd_code;
        watched_track = lane.dut.track_code;
      end
    end
  end

  // Whether the checker dropped its lock on the edge that took the armed STATUS write
  bit same_edge_armed = 1'b0, same_edge_drop = 1'b0;

  always @(posedge clk_word) begin
    if (same_edge_armed && lane.reg_we) begin
      same_edge_drop = lane.dut.chk_dropped;
      same_edge_armed = 1'b0;
    end
  end

  task automatic watch_begin();
    watched_pu = lane.pu_code;
    watched_pd = lane.pd_code;
    watched_track = lane.dut.track_code;
    code_changes = 0;
    bound_crossings = 0;
    watching = 1'b1;
  endtask

  // One calibration with a shunt-step fault of the replica model, in a bring-up or with the
  // driver on. reached says it ended failed in the error state (bring-up) or back in driver on,
  // ok that the driver kept its enable, codes and track throughout, and length counts the cycles
  // in the shunt step.
  task automatic shunt_fault_run(input integer fault, input bit during_data, input string name,
                                 output bit ok, output bit reached, output integer length,
                                 output logic [15:0] status);
    logic [5:0] old_pu, old_pd;
    logic [1:0] old_track;
    lane.replica.shunt_fault = NORMAL;
    if (during_data) begin
      power_on();
      lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      check(reached, {name, ": no driver on"});
    end
    old_pu = during_data ? lane.pu_code : 6'(RESET_CODE);
    old_pd = during_data ? lane.pd_code : 6'(RESET_CODE);
    old_track = during_data ? lane.dut.track_code : 2'd0;
    lane.replica.shunt_fault = fault;
    if (during_data) lane.reg_write(CONTROL, 16'h0003);
    else power_on();
    ok = 1'b1;
    reached = 1'b0;
    length = 0;
    for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
      @(posedge clk_word);
      #0.5;
      if (lane.drv_en != during_data || lane.pu_code != old_pu || lane.pd_code != old_pd
          || lane.dut.track_code != old_track)
        ok = 1'b0;
      if (lane.dut.seq_state == CAL_SHUNT) length = length + 1;
      reached = lane.dut.seq_state == (during_data ? DRIVER_ON : ERROR) && lane.dut.cal_fail;
    end
    lane.reg_read(STATUS, status);
  endtask

  // recalibration on another corner's replica table, until the sequencer is back in driver on
  task automatic recalibrate(input integer corner, output bit reached);
    if (corner < 3) lane.replica.load_table(tables[corner]);
    else lane.replica.load_table(cold_table);
    rerun(16'h0002, reached);
  endtask

  // recalibration on the present table, CONTROL's other fields as given
  task automatic rerun(input logic [15:0] control, output bit reached);
    bit left;
    lane.reg_write(CONTROL, control | 16'h0001);
    left = 1'b0;
    reached = 1'b0;
    for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
      @(posedge clk_word);
      #0.5;
      if (lane.dut.seq_state != DRIVER_ON) left = 1'b1;
      reached = left && lane.dut.seq_state == DRIVER_ON;
    end
  endtask

  // override codes, or back to the calibrated ones with enable low
  task automatic override_step(input integer pu, input integer pd, input bit enable);
    if (enable) begin
      lane.reg_write(OVERRIDE, override_word(pu, pd));
      lane.reg_write(CONTROL, 16'h0022);
    end else begin
      lane.reg_write(CONTROL, 16'h0002);
    end
    lane.cycles(4);
  endtask

  initial begin : bench
    bit reached, changed_once, ok;
    logic [15:0] value, previous, status;
    logic [5:0] old_pu, old_pd;
    logic [1:0] old_track;
    integer accepted, injected, pattern, index, first, offset;
    logic [7:0] expected_bytes[4];
    logic [15:0] word;
    string path;

    track_pu = '{8, 13, 17, 18, 18, 22, 30, 42, 52, 63};
    track_pd = '{8, 23, 0, 7, 8, 15, 34, 27, 52, 0};
    corners[0] = "tt";
    corners[1] = "slow";
    corners[2] = "fast";
    offsets[0] = 0;
    offsets[1] = 8000;
    offsets[2] = -8000;

    foreach (corners[index]) begin
      if (!$value$plusargs({"table_", corners[index], "=%s"}, path)) begin
        $display("tx_digital_tb: no +table_%s=PATH", corners[index]);
        $fatal(1);
      end
      tables[index] = path;
    end
    if (!$value$plusargs("table_cold=%s", cold_table)) begin
      $display("tx_digital_tb: no +table_cold=PATH");
      $fatal(1);
    end
    $readmemb("rtl/deemph_table.mem", rows);
    $readmemb("rtl/balance_table.mem", balance_rows);
    lane.replica.load_table(tables[0]);
    short_timeout.replica.load_table(tables[0]);
    late_timeout.replica.load_table(tables[0]);
    shunt_timeout.replica.load_table(tables[0]);
    last_cycle.replica.load_table(tables[0]);
    pull_up_short.replica.load_table(tables[0]);
    shunt_short.replica.load_table(tables[0]);

    // Bring-up on each corner's table, offsets of both signs. It runs again with one comparison
    // of every vote inverted, and the majority must find the same codes.
    foreach (tables[index]) begin
      foreach (offsets[offset]) begin
        lane.replica.load_table(tables[index]);
        lane.replica.offset_uv = offsets[offset];
        lane.replica.upsets = 1'b0;
        power_on();
        lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
        lane.reg_read(STATUS, status);
        $display("case bring_up %s offset %0d uV: pu %0d pd %0d track %0d balance %0d %0d mLSB", corners[index],
                 offsets[offset], lane.pu_code, lane.pd_code, lane.dut.track_code,
                 lane.replica.balance_mlsb(1'b0), lane.replica.balance_mlsb(1'b1));
        check(reached, $sformatf("bring-up %s %0d uV: no driver on", corners[index], offsets[offset]));
        check(near_balance(lane.pu_code, lane.replica.balance_mlsb(1'b0)),
              $sformatf("bring-up %s %0d uV: pu_code off balance", corners[index], offsets[offset]));
        check(near_balance(lane.pd_code, lane.replica.balance_mlsb(1'b1)),
              $sformatf("bring-up %s %0d uV: pd_code off balance", corners[index], offsets[offset]));
        check(lane.drv_en && !lane.rep_en && status[0] && !status[1] && !status[2],
              $sformatf("bring-up %s %0d uV: status %h", corners[index], offsets[offset], status));
        check(lane.dut.track_code == lane.replica.expected_track(lane.pu_code, lane.pd_code),
              $sformatf("bring-up %s %0d uV: track %0d, the table gives %0d", corners[index], offsets[offset],
                        lane.dut.track_code, lane.replica.expected_track(lane.pu_code, lane.pd_code)));
        lane.reg_read(CODES, value);
        check(value == {lane.dut.track_code, lane.pd_code, 2'd0, lane.pu_code}, "code read-back");

        old_pu = lane.pu_code;
        old_pd = lane.pd_code;
        old_track = lane.dut.track_code;
        lane.replica.upsets = 1'b1;
        power_on();
        lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
        lane.replica.upsets = 1'b0;
        $display("case vote upsets %s offset %0d uV: pu %0d pd %0d", corners[index], offsets[offset],
                 lane.pu_code, lane.pd_code);
        check(reached && lane.pu_code == old_pu && lane.pd_code == old_pd && lane.dut.track_code == old_track,
              $sformatf("vote upsets %s %0d uV: codes %0d/%0d track %0d, not %0d/%0d track %0d", corners[index],
                        offsets[offset], lane.pu_code, lane.pd_code, lane.dut.track_code, old_pu, old_pd,
                        old_track));
      end
    end
    $display("case settling: %0d comparisons voted before the input settled", lane.replica.stale_votes);
    check(lane.replica.stale_votes == 0, "bring-up: comparisons voted before the input settled");
    $display("case shunt window: the shunt step ran %0d times on codes outside the table's window",
             lane.replica.outside_window);
    check(lane.replica.outside_window == 0, "bring-up: shunt step on codes outside the table's window");

    // the time-out of the short instance ran during the last bring-up
    short_timeout.wait_state(ERROR, BRING_UP_LIMIT, reached);
    short_timeout.reg_read(STATUS, status);
    $display("case timeout: state %0d status %h", short_timeout.dut.seq_state, status);
    ok = reached && status[1] && status[2] && !status[0] && !short_timeout.drv_en;
    check(ok, "time-out not flagged");
    check(short_timeout.pu_code == RESET_CODE && short_timeout.pd_code == RESET_CODE,
          "time-out copied codes");
    if (ok) cal_fail_cases = cal_fail_cases + 1;
    short_enable = 1'b0;

    // STATUS read on every clk_word cycle of a bring-up and of a recalibration at tt. The state
    // field must pass every step in order, cal_busy must follow rep_en and the drv_en bit the pin,
    // and cal_done must be set from the cycle zqcal ends a good run until the next run starts.
    begin : status_steps
      logic [2:0] order[0:15];
      logic [2:0] expected_order[7];
      logic [2:0] field;
      integer steps, wrong, busy_in_shunt;
      bit done_expected, in_order;
      lane.replica.load_table(tables[0]);
      lane.replica.offset_uv = 0;
      lane.replica.pd_offset_uv = 0;
      for (int run = 0; run < 2; run++) begin
        if (run == 0) power_on();
        else lane.reg_write(CONTROL, 16'h0003);
        steps = 0;
        wrong = 0;
        busy_in_shunt = 0;
        reached = 1'b0;
        for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
          lane.reg_read(STATUS, status);
          field = status[14:12];
          if (steps == 0 || order[steps-1] != field) begin
            if (steps < 16) order[steps] = field;
            steps = steps + 1;
          end
          done_expected = field == REPLICA_OFF || field == DRIVER_ON || (field == CAL_SHUNT && !lane.rep_en)
                          || (run == 1 && field == CAL_START);
          if (field != lane.dut.seq_state || status[4] !== lane.rep_en || status[3] !== lane.drv_en
              || status[0] !== done_expected || status[1] !== 1'b0 || status[2] !== 1'b0) begin
            if (wrong < 4)
              $display("FAIL: STATUS %h in state %0d with rep_en %0d drv_en %0d", status, lane.dut.seq_state,
                       lane.rep_en, lane.drv_en);
            wrong = wrong + 1;
          end
          if (field == CAL_SHUNT && status[4]) busy_in_shunt = busy_in_shunt + 1;
          reached = field == DRIVER_ON && steps > 1;
        end
        // a recalibration is read from the cycle after its request, which seq has taken by then
        expected_order = '{SETTLE, CAL_START, CAL_PU, CAL_PD, CAL_SHUNT, REPLICA_OFF, DRIVER_ON};
        in_order = steps == 7 - run;
        for (int step = 0; step < steps && in_order; step++) in_order = order[step] == expected_order[step + run];
        $display("case status in every step of a %0s: %0d states in order %0d, %0d cycles of cal_busy in the shunt step, %0d wrong reads",
                 run == 0 ? "bring-up" : "recalibration", steps, in_order, busy_in_shunt, wrong);
        check(reached && in_order && wrong == 0 && busy_in_shunt == SHUNT_CYCLES - 1,
              $sformatf("status in every step of run %0d", run));
      end
    end

    // Time-out in the pull-down step of a bring-up. The pull-down reference reads shorted until
    // the SAR has reached code 62, so the tracking starts from the top of the range.
    begin : pull_down_timeout
      logic [2:0] last_state;
      late_timeout.replica.pd_reference = SHORT;
      late_enable = 1'b1;
      power_on();
      reached = 1'b0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        reached = late_timeout.dut.seq_state == CAL_PD && late_timeout.rep_pd_code == 6'd62;
      end
      late_timeout.replica.pd_reference = NORMAL;
      ok = reached;
      last_state = late_timeout.dut.seq_state;
      reached = 1'b0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        if (late_timeout.drv_en) ok = 1'b0;
        reached = late_timeout.dut.seq_state == ERROR;
        if (!reached) last_state = late_timeout.dut.seq_state;
      end
      late_timeout.reg_read(STATUS, status);
      $display("case pull-down timeout: state %0d after %0d, status %h, pu %0d pd %0d", late_timeout.dut.seq_state,
               last_state, status, late_timeout.pu_code, late_timeout.pd_code);
      ok = ok && reached && last_state == CAL_PD && status[1] && status[2] && !status[0] && !late_timeout.drv_en;
      check(ok, "pull-down time-out not flagged");
      check(late_timeout.pu_code == RESET_CODE && late_timeout.pd_code == RESET_CODE,
            "pull-down time-out copied codes");
      if (ok) cal_fail_cases = cal_fail_cases + 1;

      // a good run from the error state, without a reset, clears the time-out flag
      late_timeout.reg_write(CONTROL, 16'h0003);
      late_timeout.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      late_timeout.reg_read(STATUS, status);
      $display("case good run after the pull-down timeout: state %0d status %h", late_timeout.dut.seq_state,
               status);
      check(reached && status[0] && !status[1] && !status[2] && late_timeout.drv_en,
            $sformatf("good run after a time-out: status %h", status));
    end

    // Time-out in a recalibration, the pull-up reference shorted until code 62. The driver must
    // stay on with its codes throughout.
    begin : recalibration_timeout
      logic [2:0] last_state;
      power_on();
      late_timeout.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      check(reached, "recalibration time-out: no driver on");
      old_pu = late_timeout.pu_code;
      old_pd = late_timeout.pd_code;
      late_timeout.replica.pu_reference = SHORT;
      late_timeout.reg_write(CONTROL, 16'h0003);
      ok = 1'b1;
      reached = 1'b0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        reached = late_timeout.dut.seq_state == CAL_PU && late_timeout.rep_pu_code == 6'd62;
      end
      late_timeout.replica.pu_reference = NORMAL;
      if (!reached) ok = 1'b0;
      last_state = late_timeout.dut.seq_state;
      reached = 1'b0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        if (!late_timeout.drv_en || late_timeout.pu_code != old_pu || late_timeout.pd_code != old_pd) ok = 1'b0;
        reached = late_timeout.dut.seq_state == DRIVER_ON;
        if (!reached) last_state = late_timeout.dut.seq_state;
      end
      late_timeout.reg_read(STATUS, status);
      $display("case recalibration timeout: state %0d after %0d, status %h, pu %0d pd %0d",
               late_timeout.dut.seq_state, last_state, status, late_timeout.pu_code, late_timeout.pd_code);
      ok = ok && reached && last_state == CAL_PU && status[1] && status[2] && !status[0] && status[3];
      check(ok, "recalibration time-out not flagged or driver disturbed");
      if (ok) cal_fail_cases = cal_fail_cases + 1;

      // and a good recalibration after it clears the flag again
      late_timeout.reg_write(CONTROL, 16'h0003);
      ok = 1'b0;
      reached = 1'b0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        if (late_timeout.dut.seq_state != DRIVER_ON) ok = 1'b1;
        reached = ok && late_timeout.dut.seq_state == DRIVER_ON;
      end
      late_timeout.reg_read(STATUS, status);
      $display("case good recalibration after the recalibration timeout: state %0d status %h",
               late_timeout.dut.seq_state, status);
      check(reached && status[0] && !status[1] && !status[2] && late_timeout.drv_en,
            $sformatf("good recalibration after a time-out: status %h", status));
      late_enable = 1'b0;
    end

    // Reference open and shorted on each pin. The step must fail on the end of the code range
    // that the fault drives it to, within its own search and without the time-out.
    lane.replica.load_table(tables[0]);
    lane.replica.offset_uv = 0;
    for (int fault = OPEN; fault <= SHORT; fault++) begin
      for (int pull_down = 0; pull_down < 2; pull_down++) begin
        integer length, end_code;
        logic [2:0] after;
        logic [5:0] replica_code;
        lane.replica.pu_reference = pull_down ? NORMAL : fault;
        lane.replica.pd_reference = pull_down ? fault : NORMAL;
        power_on();
        step_length(pull_down ? CAL_PD : CAL_PU, length, after);
        lane.wait_state(ERROR, BRING_UP_LIMIT, reached);
        lane.reg_read(STATUS, status);
        lane.reg_read(REPLICA, value);
        replica_code = pull_down ? value[13:8] : value[5:0];
        end_code = fault == OPEN ? 0 : 63;
        $display("case reference %0s %0s: state %0d status %h, %0d cycles in the step, replica code %0d",
                 pull_down ? "pd" : "pu", fault == OPEN ? "open" : "short", lane.dut.seq_state, status, length,
                 replica_code);
        check(reached && status[1] && !status[0] && !lane.drv_en, "reference fault not flagged");
        check(!status[2], "reference fault ended by the time-out");
        check(length > 0 && length <= FAULT_STEP_LIMIT,
              $sformatf("reference fault: %0d cycles in the step, limit %0d", length, FAULT_STEP_LIMIT));
        check(replica_code == end_code, $sformatf("reference fault: replica code %0d, not %0d", replica_code,
                                                   end_code));
        check(lane.pu_code == RESET_CODE && lane.pd_code == RESET_CODE, "reference fault copied codes");
        if (reached && status[1] && !status[0] && !status[2] && !lane.drv_en && length > 0
            && length <= FAULT_STEP_LIMIT && replica_code == end_code)
          cal_fail_cases = cal_fail_cases + 1;
      end
    end
    lane.replica.pu_reference = NORMAL;
    lane.replica.pd_reference = NORMAL;

    // recalibration while data runs
    power_on();
    lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
    check(reached, "recalibration: no driver on");
    lane.cycles(40);
    lane.reg_write(CONTROL, 16'h0012);
    lane.cycles(40);
    old_pu = lane.pu_code;
    old_pd = lane.pd_code;
    lane.replica.load_table(tables[1]);
    lane.reg_write(CONTROL, 16'h0003);
    changed_once = 1'b0;
    ok = 1'b1;
    reached = 1'b0;
    for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
      @(posedge clk_word);
      #0.5;
      if (!lane.drv_en) ok = 1'b0;
      if (lane.pu_code != old_pu || lane.pd_code != old_pd) begin
        if (changed_once || lane.pu_code == old_pu || lane.pd_code == old_pd || !lane.dut.cal_done
            || lane.dut.track_code != lane.dut.cal_track)
          ok = 1'b0;
        changed_once = 1'b1;
        old_pu = lane.pu_code;
        old_pd = lane.pd_code;
      end
      reached = lane.dut.seq_state == DRIVER_ON && lane.dut.cal_done;
    end
    lane.reg_read(ERROR_COUNT, value);
    $display("case recalibration: pu %0d pd %0d, checker errors %0d", lane.pu_code, lane.pd_code, value);
    check(reached && ok && changed_once, "recalibration stepped the driver or never copied");
    check(near_balance(lane.pu_code, lane.replica.balance_mlsb(1'b0))
          && near_balance(lane.pd_code, lane.replica.balance_mlsb(1'b1)), "recalibration off balance");
    check(lane.dut.chk_locked && value == 0, "data disturbed by the recalibration");

    // A failed recalibration leaves the driver running on its codes. The open pull-down reference
    // must end the step at code 0 within its own search.
    begin : failed_recalibration
      integer length;
      lane.replica.pd_reference = OPEN;
      old_track = lane.dut.track_code;
      lane.reg_write(CONTROL, 16'h0003);
      ok = 1'b1;
      reached = 1'b0;
      length = 0;
      for (int count = 0; count < BRING_UP_LIMIT && !reached; count++) begin
        @(posedge clk_word);
        #0.5;
        if (!lane.drv_en || lane.pu_code != old_pu || lane.pd_code != old_pd || lane.dut.track_code != old_track)
          ok = 1'b0;
        if (lane.dut.seq_state == CAL_PD) length = length + 1;
        reached = lane.dut.seq_state == DRIVER_ON && lane.dut.cal_fail;
      end
      lane.reg_read(STATUS, status);
      lane.reg_read(REPLICA, value);
      $display("case failed recalibration: status %h, %0d cycles in the pull-down step, replica code %0d", status,
               length, value[13:8]);
      check(reached && ok && status[1], "failed recalibration not flagged or driver disturbed");
      check(!status[2], "failed recalibration ended by the time-out");
      check(length > 0 && length <= FAULT_STEP_LIMIT,
            $sformatf("failed recalibration: %0d cycles in the step, limit %0d", length, FAULT_STEP_LIMIT));
      check(value[13:8] == 0, $sformatf("failed recalibration: replica code %0d, not 0", value[13:8]));
      if (reached && ok && status[1] && !status[2] && length > 0 && length <= FAULT_STEP_LIMIT && value[13:8] == 0)
        cal_fail_cases = cal_fail_cases + 1;
      lane.replica.pd_reference = NORMAL;
    end

    // Shunt step faults: the bound taps swapped, and the comparator stuck high through the step.
    // Either must fail the step within its four decisions and without the time-out. A bring-up
    // then ends in the error state on the reset codes and track, and a recalibration leaves the
    // driver on its codes and track.
    for (int fault = SWAPPED; fault <= STUCK; fault++) begin
      for (int during_data = 0; during_data < 2; during_data++) begin : shunt_fault
        integer length;
        string name;
        name = $sformatf("%0s in a %0s", fault == SWAPPED ? "bound taps swapped" : "comparator stuck",
                         during_data ? "recalibration" : "bring-up");
        shunt_fault_run(fault, during_data, name, ok, reached, length, status);
        $display("case shunt step %0s: state %0d status %h, %0d cycles in the step, track %0d", name,
                 lane.dut.seq_state, status, length, lane.dut.track_code);
        ok = ok && reached && status[1] && !status[2] && !status[0] && length > 0 && length <= SHUNT_STEP_LIMIT;
        check(ok, {"shunt step ", name, ": failure not flagged, ended by the time-out or driver disturbed"});
        if (ok) cal_fail_cases = cal_fail_cases + 1;
      end
    end
    lane.replica.shunt_fault = NORMAL;

    // Open shunt copy on every table, in a bring-up and in a recalibration, with both comparators
    // at 0 and at 8 mV either way. zq_pu stays at the pull-up balance, above both bounds, and
    // zq_pd at the pull-down balance, which the PMOS comparator must not see above tap_lo.
    begin : open_copy
      integer open_offsets[3], length;
      string corner, name;
      open_offsets = '{0, 8000, -8000};
      for (int table_index = 0; table_index < 4; table_index++) begin
        if (table_index < 3) begin
          corner = corners[table_index];
          lane.replica.load_table(tables[table_index]);
        end else begin
          corner = "slow -40 C";
          lane.replica.load_table(cold_table);
        end
        foreach (open_offsets[offset]) begin
          for (int during_data = 0; during_data < 2; during_data++) begin
            name = $sformatf("open shunt copy %0s %0d uV in a %0s", corner, open_offsets[offset],
                             during_data ? "recalibration" : "bring-up");
            lane.replica.offset_uv = open_offsets[offset];
            lane.replica.pd_offset_uv = open_offsets[offset];
            shunt_fault_run(OPEN, during_data, name, ok, reached, length, status);
            $display("case %0s: state %0d status %h, %0d cycles in the step, replica %0d/%0d, zq_pd %0d uV from tap_lo",
                     name, lane.dut.seq_state, status, length, lane.rep_pu_code, lane.rep_pd_code,
                     lane.replica.pd_pin_uv[lane.rep_pd_code] - lane.replica.tap_lo_uv);
            ok = ok && reached && status[1] && !status[2] && !status[0] && length > OPEN_COPY_FIRST
                 && length <= OPEN_COPY_LIMIT;
            check(ok, {name, ": failure not flagged, not on zq_pd, ended by the time-out or driver disturbed"});
            if (ok) cal_fail_cases = cal_fail_cases + 1;
          end
        end
      end
      lane.replica.shunt_fault = NORMAL;
      lane.replica.offset_uv = 0;
      lane.replica.pd_offset_uv = 0;
      lane.replica.load_table(tables[1]);
    end

    // Time-out in the shunt step of a bring-up. The step is otherwise good, so only its own
    // time-out can end it, and the codes found by the first two steps must not reach the driver.
    begin : shunt_step_timeout
      logic [2:0] last_state;
      shunt_enable = 1'b1;
      power_on();
      shunt_timeout.wait_state(ERROR, BRING_UP_LIMIT, reached);
      shunt_timeout.reg_read(STATUS, status);
      $display("case shunt timeout: state %0d status %h, pu %0d pd %0d track %0d", shunt_timeout.dut.seq_state,
               status, shunt_timeout.pu_code, shunt_timeout.pd_code, shunt_timeout.dut.track_code);
      ok = reached && status[1] && status[2] && !status[0] && !shunt_timeout.drv_en
           && shunt_timeout.pu_code == RESET_CODE && shunt_timeout.pd_code == RESET_CODE
           && shunt_timeout.dut.track_code == 0;
      check(ok, "shunt step time-out not flagged or codes copied");
      if (ok) cal_fail_cases = cal_fail_cases + 1;
      shunt_enable = 1'b0;
      lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      check(reached, "shunt step time-out: the lane did not come back to driver on");
    end

    // Steps that end on the last cycle of their time-out pass, and one cycle less times them out
    begin : last_cycle_steps
      integer pull_up[3], shunt[3];
      logic [2:0] state[3], last_state[3];
      bit ended[3];
      string names[3];
      names = '{"both steps on their last cycle", "pull-up time-out one cycle short",
                "shunt time-out one cycle short"};
      foreach (ended[index]) begin
        pull_up[index] = 0;
        shunt[index] = 0;
        ended[index] = 1'b0;
        last_state[index] = SETTLE;
      end
      last_enable = 1'b1;
      power_on();
      for (int count = 0; count < BRING_UP_LIMIT && !(ended[0] && ended[1] && ended[2]); count++) begin
        @(posedge clk_word);
        #0.5;
        state[0] = last_cycle.dut.seq_state;
        state[1] = pull_up_short.dut.seq_state;
        state[2] = shunt_short.dut.seq_state;
        foreach (state[index]) begin
          if (!ended[index]) begin
            if (state[index] == CAL_PU) pull_up[index] = pull_up[index] + 1;
            if (state[index] == CAL_SHUNT) shunt[index] = shunt[index] + 1;
            if (state[index] == DRIVER_ON || state[index] == ERROR) ended[index] = 1'b1;
            else last_state[index] = state[index];
          end
        end
      end
      last_cycle.reg_read(STATUS, status);
      $display("case %0s: state %0d after %0d, status %h, %0d cycles in the pull-up step, %0d in the shunt step",
               names[0], state[0], last_state[0], status, pull_up[0], shunt[0]);
      check(state[0] == DRIVER_ON && status[0] && !status[1] && !status[2] && pull_up[0] == PULL_UP_CYCLES
            && shunt[0] == SHUNT_CYCLES, {names[0], ": not passed"});
      pull_up_short.reg_read(STATUS, status);
      $display("case %0s: state %0d after %0d, status %h, %0d cycles in the pull-up step", names[1], state[1],
               last_state[1], status, pull_up[1]);
      ok = state[1] == ERROR && last_state[1] == CAL_PU && status[1] && status[2] && !status[0]
           && pull_up[1] == PULL_UP_CYCLES - 1;
      check(ok, {names[1], ": no time-out"});
      if (ok) cal_fail_cases = cal_fail_cases + 1;
      shunt_short.reg_read(STATUS, status);
      $display("case %0s: state %0d after %0d, status %h, %0d cycles in the shunt step", names[2], state[2],
               last_state[2], status, shunt[2]);
      ok = state[2] == ERROR && last_state[2] == CAL_SHUNT && status[1] && status[2] && !status[0]
           && shunt[2] == SHUNT_CYCLES - 1;
      check(ok, {names[2], ": no time-out"});
      if (ok) cal_fail_cases = cal_fail_cases + 1;
      last_enable = 1'b0;
    end

    // Shunt step against the offset of the NMOS comparator, which it shares with the pull-up step,
    // on the four tables: up to 12 mV of either sign, and half a millivolt either side of each
    // bound's distance from the pin at the codes found without offset. The PMOS comparator stays
    // at 0, so the pull-down step never ends these runs. Every run must pass on the track of the
    // model's rule, except one whose offset puts a flip point of the pull-up step beyond the code
    // range, which must fail without the time-out and leave the driver on its codes and track.
    begin : shunt_offsets
      integer sweep[8], trial[16], weak_gap, strong_gap;
      integer expected;
      string corner;
      sweep = '{4000, -4000, 8000, -8000, 10000, -10000, 12000, -12000};
      for (int table_index = 0; table_index < 4; table_index++) begin
        if (table_index < 3) begin
          corner = corners[table_index];
          lane.replica.load_table(tables[table_index]);
        end else begin
          corner = "slow -40 C";
          lane.replica.load_table(cold_table);
        end
        lane.replica.offset_uv = 0;
        lane.replica.pd_offset_uv = 0;
        power_on();
        lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
        check(reached && lane.dut.cal_done, {"shunt offsets ", corner, ": no driver on"});
        lane.reg_write(FIXED_WORD, 16'h0000);
        lane.reg_write(CONTROL, QUIET);
        weak_gap = lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b0);
        strong_gap = lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b1);
        $display("case shunt margins %0s: pu %0d pd %0d, pin %0d uV from the weak bound and %0d uV from the strong bound",
                 corner, lane.pu_code, lane.pd_code, weak_gap, strong_gap);
        if (weak_gap < 0) weak_gap = -weak_gap;
        if (strong_gap < 0) strong_gap = -strong_gap;
        foreach (sweep[index]) trial[index] = sweep[index];
        trial[8] = weak_gap - 500;
        trial[9] = 500 - weak_gap;
        trial[10] = weak_gap + 500;
        trial[11] = -weak_gap - 500;
        trial[12] = strong_gap - 500;
        trial[13] = 500 - strong_gap;
        trial[14] = strong_gap + 500;
        trial[15] = -strong_gap - 500;
        foreach (trial[index]) begin
          old_pu = lane.pu_code;
          old_pd = lane.pd_code;
          old_track = lane.dut.track_code;
          lane.replica.offset_uv = trial[index];
          rerun(QUIET, reached);
          lane.reg_read(STATUS, status);
          if (lane.replica.search_in_range(1'b0, trial[index])) begin
            expected = lane.replica.expected_track(lane.pu_code, lane.pd_code);
            $display("case shunt offset %0s %0d uV: pu %0d pd %0d, pin %0d uV from the weak bound and %0d uV from the strong bound, track %0d, the rule gives %0d",
                     corner, trial[index], lane.pu_code, lane.pd_code,
                     lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b0),
                     lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b1), lane.dut.track_code, expected);
            check(reached && status[0] && !status[1] && !status[2] && expected >= 0
                  && lane.dut.track_code == expected,
                  $sformatf("shunt offset %0s %0d uV: status %h track %0d, the rule gives %0d", corner, trial[index],
                            status, lane.dut.track_code, expected));
          end else begin
            $display("case shunt offset %0s %0d uV: beyond the pull-up step's range, status %h, pu %0d pd %0d track %0d",
                     corner, trial[index], status, lane.pu_code, lane.pd_code, lane.dut.track_code);
            ok = reached && status[1] && !status[0] && !status[2] && lane.pu_code == old_pu && lane.pd_code == old_pd
                 && lane.dut.track_code == old_track;
            check(ok, $sformatf("shunt offset %0s %0d uV: failure beyond the range not flagged", corner,
                                trial[index]));
            if (ok) cal_fail_cases = cal_fail_cases + 1;
          end
        end
      end
      lane.replica.offset_uv = 0;
      lane.reg_write(FIXED_WORD, 16'h00ff);
    end

    // The slow table with the strong bound on its tap from before the track check placed it at
    // 0.592 vdd (683265 uV, 0.599 vdd), so that the pin at 52/52 sits 9.4 mV below the weak bound
    // and 5.0 mV above the strong one. 10 mV of offset either way splits the polarities at both
    // bounds in the direction of the offset that the pull-up step saw, and the step must take the
    // nominal track. A comparator stuck high through the step splits them the other way round at
    // -10 mV, which must fail the step.
    begin : double_split
      integer weak_gap, strong_gap;
      lane.replica.load_table(tables[1]);
      lane.replica.tap_strong_uv = 683265;
      lane.replica.offset_uv = 0;
      lane.replica.pd_offset_uv = 0;
      power_on();
      lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      check(reached && lane.dut.cal_done, "double split: no driver on");
      lane.reg_write(FIXED_WORD, 16'h0000);
      lane.reg_write(CONTROL, QUIET);
      for (int sign = 1; sign >= -1; sign -= 2) begin
        lane.replica.offset_uv = 10000 * sign;
        rerun(QUIET, reached);
        lane.reg_read(STATUS, status);
        weak_gap = lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b0);
        strong_gap = lane.replica.shunt_margin_uv(lane.pu_code, lane.pd_code, 1'b1);
        $display("case double split %0d uV: pu %0d pd %0d, pin %0d uV from the weak bound and %0d uV from the strong bound, status %h track %0d",
                 lane.replica.offset_uv, lane.pu_code, lane.pd_code, weak_gap, strong_gap, status,
                 lane.dut.track_code);
        check(weak_gap > -10000 && weak_gap < 10000 && strong_gap > -10000 && strong_gap < 10000,
              "double split: the pin is not within the offset of both bounds");
        check(reached && status[0] && !status[1] && !status[2] && lane.dut.track_code == 0,
              $sformatf("double split %0d uV: status %h track %0d, not nominal", lane.replica.offset_uv, status,
                        lane.dut.track_code));
      end
      old_pu = lane.pu_code;
      old_pd = lane.pd_code;
      lane.replica.offset_uv = -10000;
      lane.replica.shunt_fault = STUCK;
      rerun(QUIET, reached);
      lane.replica.shunt_fault = NORMAL;
      lane.reg_read(STATUS, status);
      $display("case double split against the offset, comparator stuck at -10000 uV: status %h, pu %0d pd %0d track %0d",
               status, lane.pu_code, lane.pd_code, lane.dut.track_code);
      ok = reached && status[1] && !status[0] && !status[2] && lane.pu_code == old_pu && lane.pd_code == old_pd
           && lane.dut.track_code == 0;
      check(ok, "double split against the offset: stuck comparator not flagged");
      if (ok) cal_fail_cases = cal_fail_cases + 1;
      lane.replica.offset_uv = 0;
      lane.reg_write(FIXED_WORD, 16'h00ff);
    end

    // Both comparators at 12 mV of either sign on the slow table. The pull-down pin at code 63 sits
    // less than that below its tap, so the pull-down step runs out of codes and the bring-up must
    // end in the error state on the reset codes, without the time-out.
    begin : offset_beyond_range
      integer length;
      logic [2:0] after;
      lane.replica.load_table(tables[1]);
      for (int sign = 1; sign >= -1; sign -= 2) begin
        lane.replica.offset_uv = 12000 * sign;
        lane.replica.pd_offset_uv = 12000 * sign;
        power_on();
        step_length(CAL_PD, length, after);
        lane.wait_state(ERROR, BRING_UP_LIMIT, reached);
        lane.reg_read(STATUS, status);
        $display("case both comparators at %0d uV on slow: in range %0d %0d, state %0d after the pull-down step, status %h, pu %0d pd %0d",
                 lane.replica.offset_uv, lane.replica.search_in_range(1'b0, lane.replica.offset_uv),
                 lane.replica.search_in_range(1'b1, lane.replica.pd_offset_uv), after, status, lane.pu_code,
                 lane.pd_code);
        ok = !lane.replica.search_in_range(1'b1, lane.replica.pd_offset_uv) && reached && after == ERROR
             && status[1] && !status[0] && !status[2] && lane.pu_code == RESET_CODE && lane.pd_code == RESET_CODE;
        check(ok, $sformatf("both comparators at %0d uV on slow: failure not flagged", lane.replica.offset_uv));
        if (ok) cal_fail_cases = cal_fail_cases + 1;
      end
      lane.replica.offset_uv = 0;
      lane.replica.pd_offset_uv = 0;

      // back on the slow table's codes, where the cases below expect the lane
      power_on();
      lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      check(reached, "slow table: no driver on");
    end

    // every (swing, setting) pair, refused writes flagged and without effect
    accepted = 0;
    for (int swing = 0; swing < 8; swing++) begin
      for (int setting = 0; setting < 32; setting++) begin
        lane.reg_write(STATUS, 16'h0100);
        lane.reg_read(DEEMPH, previous);
        word = 16'((swing << 8) | setting);
        lane.reg_write(DEEMPH, word);
        lane.reg_read(STATUS, status);
        lane.reg_read(DEEMPH, value);
        lane.cycles(2);
        #0.5;
        ok = buildable(setting, 3'(swing));
        if (ok) accepted = accepted + 1;
        check(status[8] == !ok, $sformatf("swing %0d setting %0d: refused flag %0d", swing, setting, status[8]));
        check(value == (ok ? word : previous),
              $sformatf("swing %0d setting %0d: register %h", swing, setting, value));
        check(lane.enables == expected_enables(value[4:0], value[10:8], lane.dut.track_code),
              $sformatf("swing %0d setting %0d: enables %b", swing, setting, lane.enables));
        if (ok && swing == 0)
          $display("deemph: pu=%0d pd=%0d track=%0d setting=%0d enables=%b", lane.pu_code, lane.pd_code,
                   lane.dut.track_code, setting, lane.enables);
      end
    end
    $display("case deemph pairs: %0d of 256 accepted at pu %0d pd %0d", accepted, lane.pu_code,
             lane.pd_code);

    // every setting on override codes of each track, with pairs either side of both bounds
    foreach (track_pu[index]) begin
      lane.reg_write(OVERRIDE, override_word(track_pu[index], track_pd[index]));
      lane.reg_write(CONTROL, 16'h0020);
      for (int setting = 0; setting <= 16; setting++) begin
        lane.reg_write(DEEMPH, 16'(setting));
        lane.cycles(2);
        #0.5;
        check(lane.pu_code == track_pu[index] && lane.pd_code == track_pd[index]
              && lane.dut.track_code == track_block(track_pu[index], track_pd[index]),
              $sformatf("override %0d/%0d not applied", track_pu[index], track_pd[index]));
        check(lane.enables == expected_enables(setting, 3'd0, lane.dut.track_code),
              $sformatf("codes %0d/%0d setting %0d: enables %b", lane.pu_code, lane.pd_code, setting,
                        lane.enables));
        check(lane.bal_code === expected_balance(setting, lane.dut.track_code),
              $sformatf("codes %0d/%0d setting %0d: balance code %b", lane.pu_code, lane.pd_code, setting,
                        lane.bal_code));
        $display("deemph: pu=%0d pd=%0d track=%0d setting=%0d enables=%b", lane.pu_code, lane.pd_code,
                 lane.dut.track_code, setting, lane.enables);
        $display("balance: track=%0d setting=%0d code=%b", lane.dut.decode.track, setting, lane.bal_code);
      end
    end

    // Override track 3, which the decode reads as nominal. Every setting's enables and balance
    // code must be nominal's and never unknown, and CODES shows the track as written.
    begin : override_track_3
      integer wrong;
      wrong = 0;
      lane.reg_write(OVERRIDE, 16'hdb1a);
      lane.reg_write(CONTROL, 16'h0020);
      for (int setting = 0; setting <= 16; setting++) begin
        lane.reg_write(DEEMPH, 16'(setting));
        lane.cycles(2);
        lane.reg_read(CODES, value);
        if (lane.enables !== expected_enables(setting, 3'd0, 0) || lane.bal_code !== expected_balance(setting, 0)
            || value !== 16'hdb1a) begin
          $display("FAIL: override track 3 setting %0d: enables %b balance code %b CODES %h", setting, lane.enables,
                   lane.bal_code, value);
          wrong = wrong + 1;
        end
      end
      $display("case override track 3: %0d of 17 settings off the nominal rows", wrong);
      check(wrong == 0, "override track 3");
    end

    lane.reg_write(CONTROL, 16'h0000);
    lane.reg_write(DEEMPH, 16'h0000);
    lane.reg_write(STATUS, 16'h0100);
    lane.reg_write(CODES, 16'h0101);
    lane.reg_read(STATUS, status);
    lane.reg_read(CODES, value);
    check(status[8] && value == {lane.dut.track_code, lane.pd_code, 2'd0, lane.pu_code},
          "read-only write not refused");
    lane.reg_write(STATUS, 16'h0100);
    lane.reg_write(UNMAPPED, 16'hffff);
    lane.reg_read(STATUS, status);
    check(status[8], "unmapped write not refused");
    lane.reg_write(STATUS, 16'h0100);
    lane.reg_read(STATUS, status);
    check(!status[8], "refused flag not cleared");

    // A write to every address, each one taken or refused as the map says. The aliases 0x8 to 0xF
    // get values that the register of their low three address bits would take and that differ
    // from what it holds, so a decode on three bits changes a register or leaves a write unrefused.
    begin : every_address
      logic [15:0] written[16];
      logic [15:0] masks[4];
      logic [15:0] held[4];
      bit taken;
      integer wrong;
      written = '{16'h004a, 16'h0003, 16'h3c5a, 16'h9d0b, 16'h1111, 16'h2222, 16'h0100, 16'h3333,
                  16'h0006, 16'h0005, 16'ha5c3, 16'h4e15, 16'h4444, 16'h5555, 16'h0140, 16'h6666};
      masks = '{16'h006e, 16'h071f, 16'hffff, 16'hff3f};
      wrong = 0;
      for (int address = 0; address < 16; address++) begin
        // STATUS is written with the refused flag set, so that its clear shows
        if (address == STATUS) lane.reg_write(CODES, 16'h0000);
        else lane.reg_write(STATUS, 16'h0100);
        for (int target = 0; target < 4; target++) lane.reg_read(4'(target), held[target]);
        lane.reg_write(4'(address), written[address]);
        lane.cycles(2);
        taken = address < 4 || address == STATUS;
        lane.reg_read(STATUS, status);
        if (status[8] != (address == STATUS ? 1'b0 : !taken)) begin
          $display("FAIL: write to address %0d: refused flag %0d", address, status[8]);
          wrong = wrong + 1;
        end
        for (int target = 0; target < 4; target++) begin
          lane.reg_read(4'(target), value);
          if (value !== (target == address ? written[address] & masks[target] : held[target])) begin
            $display("FAIL: write of %h to address %0d: register %0d reads %h", written[address], address, target,
                     value);
            wrong = wrong + 1;
          end
        end
      end
      $display("case write to every address: %0d wrong", wrong);
      check(wrong == 0, "write to every address");
      lane.reg_write(CONTROL, 16'h0002);
      lane.reg_write(DEEMPH, 16'h0000);
      lane.reg_write(FIXED_WORD, 16'h00ff);
      lane.reg_write(STATUS, 16'h0100);
    end

    // Every register read back in each of the 32 CONTROL modes (data source, pattern, override
    // and polarity), with OVERRIDE on codes and a track of its own so that CODES shows which drive.
    begin : every_mode
      logic [15:0] mode_word, calibrated, replica_codes, expected;
      integer wrong;
      lane.reg_write(DEEMPH, 16'h0003);
      lane.reg_write(FIXED_WORD, 16'h5aa5);
      lane.reg_write(OVERRIDE, 16'h5b0d);
      lane.cycles(2);
      lane.reg_read(CODES, calibrated);
      lane.reg_read(REPLICA, replica_codes);
      wrong = 0;
      for (int mode = 0; mode < 32; mode++) begin
        mode_word = 16'(((mode >> 4) << 6) | (((mode >> 3) & 1) << 5) | (((mode >> 1) & 3) << 2) | ((mode & 1) << 1));
        lane.reg_write(CONTROL, mode_word);
        lane.cycles(2);
        for (int address = 0; address < 16; address++) begin
          lane.reg_read(4'(address), value);
          case (address)
            0: expected = mode_word;
            1: expected = 16'h0003;
            2: expected = 16'h5aa5;
            3: expected = 16'h5b0d;
            4: expected = mode_word[5] ? 16'h5b0d : calibrated;
            5: expected = replica_codes;
            6: expected = (value & 16'h8ff0) | 16'h5009;
            7: expected = value;
            default: expected = 16'h0000;
          endcase
          if (value !== expected) begin
            if (wrong < 8) $display("FAIL: CONTROL %h: address %0d reads %h, not %h", mode_word, address, value, expected);
            wrong = wrong + 1;
          end
        end
      end
      $display("case every register in every CONTROL mode: %0d wrong reads", wrong);
      check(wrong == 0, "register read-back in every mode");
      lane.reg_write(CONTROL, 16'h0002);
      lane.reg_write(DEEMPH, 16'h0000);
      lane.reg_write(FIXED_WORD, 16'h00ff);
      lane.cycles(2);
    end

    // Codes, track and enables on one clk_word edge. At setting 6 every track has a row of its own,
    // so an enable that lags its codes by one edge shows on every bound crossed.
    begin : one_edge
      integer corner_order[5];
      integer step_pu[8];
      integer step_pd[8];
      logic [1:0] old_track;
      string corner;

      lane.replica.offset_uv = 0;
      lane.reg_write(CONTROL, 16'h0002);
      lane.reg_write(DEEMPH, 16'd6);
      lane.cycles(4);

      // Recalibrations slow, fast, slow, slow at -40 C and slow again, across the strong bound and
      // back and across the weak bound and back. tt sits next to the strong bound, so slow at 105 C
      // stands for the nominal track. The shunt step alone moves the track.
      corner_order = '{1, 2, 1, 3, 1};
      foreach (corner_order[index]) begin
        if (corner_order[index] < 3) corner = corners[corner_order[index]];
        else corner = "slow at -40 C";
        old_track = lane.dut.track_code;
        watch_begin();
        recalibrate(corner_order[index], reached);
        watching = 1'b0;
        $display("case recalibration to %0s at setting 6: pu %0d pd %0d track %0d, %0d code changes, %0d across %s",
                 corner, lane.pu_code, lane.pd_code, lane.dut.track_code, code_changes, bound_crossings, "a bound");
        check(reached && lane.dut.cal_done, {"recalibration to ", corner, ": no driver on"});
        check(lane.dut.track_code == (corner_order[index] == 2 ? 1 : corner_order[index] == 3 ? 2 : 0)
              && lane.dut.track_code == lane.replica.expected_track(lane.pu_code, lane.pd_code),
              $sformatf("recalibration to %0s: codes %0d/%0d on the wrong track %0d", corner, lane.pu_code,
                        lane.pd_code, lane.dut.track_code));
        if (index > 0)
          check(code_changes == 1 && bound_crossings == 1 && old_track != lane.dut.track_code,
                $sformatf("recalibration to %0s: %0d code changes, %0d across a bound", corner, code_changes,
                          bound_crossings));
      end

      // Overrides from the slow codes: weak and back, then both sides of the strong bound and the
      // weak bound at one LSB, as the codes once picked them. A pair of -1 turns the override off.
      step_pu = '{42, -1, 18, 17, 18, 18, 17, -1};
      step_pd = '{27, -1, 8, 8, 8, 7, 7, -1};
      foreach (step_pu[index]) begin
        old_pu = lane.pu_code;
        old_pd = lane.pd_code;
        old_track = lane.dut.track_code;
        watch_begin();
        override_step(step_pu[index], step_pd[index], step_pu[index] >= 0);
        watching = 1'b0;
        $display("case override %0d/%0d to %0d/%0d at setting 6: %0d code changes, %0d across a bound", old_pu,
                 old_pd, lane.pu_code, lane.pd_code, code_changes, bound_crossings);
        check(step_pu[index] < 0 || (lane.pu_code == step_pu[index] && lane.pd_code == step_pd[index]),
              $sformatf("override %0d/%0d not applied", step_pu[index], step_pd[index]));
        check(code_changes == 1 && bound_crossings == (old_track != lane.dut.track_code),
              $sformatf("override to %0d/%0d: %0d code changes", lane.pu_code, lane.pd_code, code_changes));
      end
      lane.reg_write(DEEMPH, 16'h0000);
    end

    // A dead loopback never locks the checker, in any pattern or polarity. FIXED also runs with
    // 0x0000, which a dead line matches bit for bit.
    begin : checker_cases
      integer locked_words, level, lost_seen, regained, slip_modes[3], slip_inverts[3];
      integer switch_modes[10], switch_inverts[10];
      logic [15:0] fixed;
      string name;

      lane.loopback_dead = 1'b1;
      for (int invert = 0; invert < 2; invert++) begin
        for (int mode = 0; mode < 5; mode++) begin
          fixed = mode == 4 ? 16'h0000 : 16'h00ff;
          lane.reg_write(FIXED_WORD, fixed);
          lane.reg_write(CONTROL, control_word(mode, invert));
          lane.reg_write(CONTROL, control_word(mode, invert) | 16'h0010);
          count_locked(locked_words);
          lane.reg_read(ERROR_COUNT, value);
          $display("case dead loopback %0s: %0d of %0d words locked, %0d errors", mode_name(mode, invert, fixed),
                   locked_words, CHECK_WORDS, value);
          check(locked_words == 0 && value == 0, $sformatf("dead loopback %0s: checker locked",
                                                           mode_name(mode, invert, fixed)));
        end
      end
      lane.loopback_dead = 1'b0;

      // driver held off in the error state, the loopback through the idle pads
      lane.through_driver = 1'b1;
      lane.replica.pd_reference = OPEN;
      power_on();
      lane.wait_state(ERROR, BRING_UP_LIMIT, reached);
      lane.reg_read(CONTROL, value);
      check(reached && !lane.drv_en, "driver held off: no error state");
      check(value == 16'h0002, $sformatf("CONTROL %h after reset", value));
      for (level = 0; level < 2; level++) begin
        lane.idle_level = 1'(level);
        for (int invert = 0; invert < 2; invert++) begin
          for (int mode = 0; mode < 5; mode++) begin
            fixed = mode == 4 ? {16{1'(level)}} : 16'h00ff;
            lane.reg_write(FIXED_WORD, fixed);
            lane.reg_write(CONTROL, control_word(mode, invert));
            lane.reg_write(CONTROL, control_word(mode, invert) | 16'h0010);
            count_locked(locked_words);
            lane.reg_read(ERROR_COUNT, value);
            name = $sformatf("driver held off, idle level %0d, %0s", level, mode_name(mode, invert, fixed));
            $display("case %0s: %0d of %0d words locked, %0d errors", name, locked_words, CHECK_WORDS, value);
            check(locked_words == 0 && value == 0, {name, ": checker locked"});
          end
        end
      end
      lane.replica.pd_reference = NORMAL;
      lane.reg_write(FIXED_WORD, 16'h00ff);
      lane.reg_write(CONTROL, 16'h0013);
      lane.wait_state(DRIVER_ON, BRING_UP_LIMIT, reached);
      count_locked(locked_words);
      lane.reg_read(STATUS, status);
      $display("case driver on after the error state: %0d of %0d words locked, status %h", locked_words,
               CHECK_WORDS, status);
      check(reached && lane.dut.chk_locked && !status[LOCK_LOST], "no lock through the driver once it is on");

      // pattern and polarity switches with correct data: lock regained, no error, no loss flagged
      switch_modes = '{1, 1, 2, 2, 3, 0, 3, 2, 0, 0};
      switch_inverts = '{0, 1, 1, 0, 0, 0, 0, 1, 1, 0};
      lane.reg_write(CONTROL, 16'h0012);
      lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
      ok = 1'b1;
      foreach (switch_modes[index]) begin
        lane.reg_write(CONTROL, control_word(switch_modes[index], switch_inverts[index]));
        lane.cycles(100);
        #0.5;
        if (!lane.dut.chk_locked) begin
          ok = 1'b0;
          $display("FAIL: no lock after the switch to %0s",
                   mode_name(switch_modes[index], switch_inverts[index], 16'h00ff));
        end
      end
      lane.reg_read(ERROR_COUNT, value);
      lane.reg_read(STATUS, status);
      $display("case pattern switches: %0d switches, %0d errors, lock-lost flag %0d", $size(switch_modes), value,
               status[LOCK_LOST]);
      check(ok && value == 0 && !status[LOCK_LOST], "pattern switch counted errors or lost the lock");

      // one-bit slip in the loopback and back: lock lost and regained, flag held until cleared
      slip_modes = '{0, 1, 2};
      slip_inverts = '{0, 1, 0};
      foreach (slip_modes[index]) begin
        name = mode_name(slip_modes[index], slip_inverts[index], 16'h00ff);
        lane.reg_write(CONTROL, control_word(slip_modes[index], slip_inverts[index]));
        lane.cycles(100);
        for (int slip = 1; slip >= 0; slip--) begin
          lane.reg_write(CONTROL, control_word(slip_modes[index], slip_inverts[index]) | 16'h0010);
          lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
          lane.reg_read(STATUS, status);
          check(lane.dut.chk_locked && !status[LOCK_LOST], "bit slip: no clean lock before the slip");
          lane.slip = slip;
          lost_seen = 0;
          regained = 0;
          for (int count = 0; count < CHECK_WORDS; count++) begin
            @(posedge clk_word);
            #0.5;
            if (!lane.dut.chk_locked) lost_seen = 1;
            else if (lost_seen) regained = 1;
          end
          lane.reg_read(STATUS, status);
          lane.reg_read(ERROR_COUNT, value);
          $display("case bit slip %0s to %0d: lost %0d, regained %0d, %0d errors, lock-lost flag %0d", name,
                   slip, lost_seen, regained, value, status[LOCK_LOST]);
          check(lost_seen && regained && status[5] && status[LOCK_LOST] && value > 0,
                {"bit slip ", name, ": lock loss not flagged"});
          lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
          lane.reg_read(STATUS, status);
          check(status[5] && !status[LOCK_LOST], "lock-lost flag not cleared");
        end
      end

      // errors injected through the loopback, counted exactly in both polarities
      for (int invert = 0; invert < 2; invert++) begin
        for (pattern = 0; pattern < 4; pattern++) begin
          word = control_word(pattern, invert);
          name = mode_name(pattern, invert, 16'h00ff);
          lane.reg_write(CONTROL, word);
          reached = 1'b0;
          for (int count = 0; count < CHECK_WORDS && !reached; count++) begin
            @(posedge clk_word);
            #0.5 reached = lane.dut.chk_locked;
          end
          lane.reg_write(CONTROL, word | 16'h0010);
          lane.cycles(20);
          injected = 5 + 7 * pattern;
          for (int count = 0; count < injected; count++) begin
            lane.inject_error((count * 5 + pattern) % 16);
            lane.cycles(4);
          end
          lane.cycles(10);
          lane.reg_read(ERROR_COUNT, value);
          $display("case checker %0s: %0d injected, %0d counted", name, injected, value);
          check(reached && lane.dut.chk_locked, {"checker ", name, ": no lock"});
          check(value == injected, $sformatf("checker %0s: count %0d of %0d", name, value, injected));
        end
      end

      // The lock rule at its limit in PRBS7: a word of seven errors keeps the lock and a word of
      // exactly eight drops it, and both count in full.
      begin : lock_limit
        integer lost_after[2];
        lane.reg_write(CONTROL, 16'h0002);
        lane.cycles(100);
        lane.reg_write(CONTROL, 16'h0012);
        lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
        lane.cycles(4);
        foreach (lost_after[index]) begin
          @(posedge clk_word);
          lane.inject = index == 0 ? 16'h00fe : 16'h0ff0;
          lost_after[index] = 0;
          for (int count = 0; count < 4; count++) begin
            @(posedge clk_word);
            #0.5;
            if (!lane.dut.chk_locked) lost_after[index] = lost_after[index] + 1;
          end
          lane.reg_read(STATUS, status);
          $display("case word of %0d errors: %0d of 4 cycles unlocked, lock-lost flag %0d", 7 + index,
                   lost_after[index], status[LOCK_LOST]);
          check(index == 0 ? lost_after[index] == 0 && !status[LOCK_LOST] : lost_after[index] > 0 && status[LOCK_LOST],
                $sformatf("word of %0d errors: lock %0s", 7 + index, index == 0 ? "dropped" : "kept"));
          lane.cycles(100);
        end
        lane.reg_read(ERROR_COUNT, value);
        $display("case words of 7 and 8 errors: %0d counted", value);
        check(lane.dut.chk_locked && value == 15, $sformatf("words of 7 and 8 errors: %0d counted, not 15", value));
      end

      // A drop on the same clk_word edge as a write that clears the lock-lost flag leaves it set
      begin : same_edge_clear
        lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
        lane.reg_read(STATUS, status);
        check(lane.dut.chk_locked && !status[LOCK_LOST], "same-edge clear: no clean lock before the drop");
        same_edge_armed = 1'b1;
        @(posedge clk_word);
        lane.inject = 16'hff00;
        lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
        lane.reg_read(STATUS, status);
        $display("case drop on the edge of a lock-lost clear: drop on the write's edge %0d, lock-lost flag %0d",
                 same_edge_drop, status[LOCK_LOST]);
        check(same_edge_drop && status[LOCK_LOST], "drop on the edge of a lock-lost clear: flag cleared");
        lane.cycles(100);
        lane.reg_write(STATUS, 16'(1 << LOCK_LOST));
        lane.reg_read(STATUS, status);
        check(lane.dut.chk_locked && !status[LOCK_LOST], "same-edge clear: flag not cleared after the drop");
      end

      // 70,000 errors, seven a word so that the lock holds, must saturate the count at 0xFFFF. It
      // reads 63,000 exactly on the way.
      begin : count_saturation
        logic [15:0] on_the_way;
        lane.reg_write(CONTROL, 16'h0012);
        lane.cycles(4);
        for (int words = 0; words < 10000; words++) begin
          @(posedge clk_word);
          lane.inject = 16'h7f00 >> (words % 9);
          if (words == 8999) begin
            lane.cycles(4);
            lane.reg_read(ERROR_COUNT, on_the_way);
          end
        end
        lane.cycles(4);
        lane.reg_read(ERROR_COUNT, value);
        lane.reg_read(STATUS, status);
        $display("case 70000 injected errors: %0d counted after 63000, %0d after 70000, locked %0d, lock-lost flag %0d",
                 on_the_way, value, status[5], status[LOCK_LOST]);
        check(on_the_way == 63000 && value == 16'hffff && status[5] && !status[LOCK_LOST],
              $sformatf("70000 injected errors: count %0d after 63000 and %0d after 70000", on_the_way, value));
        lane.reg_write(CONTROL, 16'h0012);
        lane.cycles(4);
        lane.reg_read(ERROR_COUNT, value);
        check(value == 0, "saturated count not cleared");
      end
      lane.through_driver = 1'b0;
    end

    // Word order. Byte n of the stream is n, so a swapped or split pair shows at once.
    lane.reg_write(CONTROL, 16'h0000);
    fork
      begin
        for (int count = 0; count < 200; count++) begin
          @(posedge clk_word);
          lane.data_in <= {8'(2 * count + 1), 8'(2 * count)};
        end
      end
      begin
        lane.cycles(8);
        lane.bytes_logged = 0;
        lane.logging = 1'b1;
        lane.cycles(100);
        lane.logging = 1'b0;
      end
    join
    ok = lane.bytes_logged > 100;
    for (index = 1; index < lane.bytes_logged; index++)
      if (lane.byte_log[index] != 8'(lane.byte_log[index-1] + 1)) ok = 1'b0;
    $display("case word order: %0d bytes, first %0d", lane.bytes_logged, lane.byte_log[0]);
    check(ok, "ser16to8 word order");

    // the first PRBS7 bits after reset match sst_tx.prbs, bit 0 first
    expected_bytes[0] = 8'h40;
    expected_bytes[1] = 8'h30;
    expected_bytes[2] = 8'h14;
    expected_bytes[3] = 8'h4f;
    por_n = 1'b0;
    #50;
    lane.bytes_logged = 0;
    lane.logging = 1'b1;
    #50;
    por_n = 1'b1;
    lane.cycles(40);
    lane.logging = 1'b0;
    first = -1;
    for (index = 0; index < lane.bytes_logged && first < 0; index++)
      if (lane.byte_log[index] != 0) first = index;
    ok = first >= 0 && first + 4 <= lane.bytes_logged;
    for (index = 0; index < 4 && ok; index++)
      if (lane.byte_log[first+index] != expected_bytes[index]) ok = 1'b0;
    check(ok, "PRBS7 bit order after reset");

    // First 128 bits of PRBS15 and PRBS31 in both polarities, after a switch from a fixed word.
    // The expected values come from x^15+x^14+1 and x^31+x^28+1 stepped one bit at a time from all
    // ones, stream bit 0 in bit 0.
    begin : first_bits
      logic [127:0] expected[4];
      logic [127:0] received;
      expected[0] = 128'h40ff0154_03300440_0f001400_30004000;
      expected[1] = 128'hbf00feab_fccffbbf_f0ffebff_cfffbfff;
      expected[2] = 128'h0fff0000_1c700000_3f000000_70000000;
      expected[3] = 128'hf000ffff_e38fffff_c0ffffff_8fffffff;
      lane.reg_write(FIXED_WORD, 16'h3c3c);
      for (pattern = 1; pattern < 3; pattern++) begin
        for (int invert = 0; invert < 2; invert++) begin
          lane.reg_write(CONTROL, 16'h000e);
          lane.cycles(10);
          lane.bytes_logged = 0;
          lane.logging = 1'b1;
          lane.reg_write(CONTROL, control_word(pattern, invert));
          lane.cycles(30);
          lane.logging = 1'b0;
          lane.reg_read(CONTROL, value);
          first = -1;
          for (index = 0; index < lane.bytes_logged && first < 0; index++)
            if (lane.byte_log[index] != 8'h3c) first = index;
          ok = first >= 0 && first + 16 <= lane.bytes_logged;
          received = '0;
          for (index = 0; index < 16 && ok; index++) received[8*index+:8] = lane.byte_log[first+index];
          $display("case first bits %0s: %h", mode_name(pattern, invert, 16'h0000), received);
          check(ok && received == expected[2*(pattern-1)+invert],
                $sformatf("first bits %0s: %h", mode_name(pattern, invert, 16'h0000), received));
          check(value == control_word(pattern, invert), $sformatf("CONTROL read back %h", value));
        end
      end
    end

    // no comparison taken before its input settled was voted in any instance
    check(lane.replica.stale_votes == 0 && short_timeout.replica.stale_votes == 0
          && late_timeout.replica.stale_votes == 0, "comparisons voted before the input settled");

    $display("logic.failures = %0d", failures);
    $display("logic.cal_fail_cases = %0d", cal_fail_cases);
    $finish;
  end

endmodule
