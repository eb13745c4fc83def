`timescale 1ns/1ps

// Setting, swing and the shunt track to the static segment enables of tx_driver.
// The shunt legs are not calibrated, so zqcal's shunt step picks a track (nominal, strong at fast,
// weak at slow in the cold) and each setting takes its row from that track's block of the table.
// The swing field parks s1, s2b and s4 in permanent shunt (shunt enable without drive). A second
// port tells regs whether a candidate pair can be built, which is never the case when a parked
// segment is one that the setting's row of any track uses for de-emphasis. The track comes in
// ahead of the tx_digital register that holds it beside the codes, so the enables and the codes
// they belong to reach the driver on the same clk_word edge. The balance code of tx_balance is looked up by the same
// track and setting from its own table and registered on that edge too.
module deemph_decode #(
    parameter TABLE = "rtl/deemph_table.mem",
    parameter BALANCE = "rtl/balance_table.mem"
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  setting,
    input  logic [2:0]  swing,
    input  logic [1:0]  track_next,
    input  logic [4:0]  check_setting,
    input  logic [2:0]  check_swing,
    output logic        check_ok,
    output logic [20:0] enables,
    output logic [7:0]  bal_code
);

  localparam logic [2:0] OFF = 3'd0, DRIVE = 3'd1, SHUNT = 3'd2, SPLIT_UP = 3'd3, SPLIT_DOWN = 3'd4;
  localparam int LAST_SETTING = 16;
  localparam int BLOCK = LAST_SETTING + 1;
  localparam logic [1:0] NOMINAL = 2'd0, STRONG = 2'd1, WEAK = 2'd2;

  logic [17:0] rows[0:3*BLOCK-1];

  logic [7:0] balance[0:3*BLOCK-1];

  initial $readmemb(TABLE, rows);
  initial $readmemb(BALANCE, balance);

  // segments s8, s4, s2a, s2b, s1 as bits 4 to 0
  function automatic logic [4:0] parked(input logic [2:0] field);
    parked = {1'b0, field[2], 1'b0, field[1], field[0]};
  endfunction

  function automatic logic [4:0] used(input logic [17:0] row);
    for (int segment = 0; segment < 5; segment++) used[segment] = row[3*segment+:3] != DRIVE;
  endfunction

  // track of the shunt step, the unused fourth code read as nominal
  logic [1:0] track;

  assign track = track_next == STRONG || track_next == WEAK ? track_next : NOMINAL;

  logic [5:0] base;
  logic [17:0] check_row, row;
  logic [4:0] check_used;

  always_comb begin
    base = track == STRONG ? 6'(BLOCK) : track == WEAK ? 6'(2 * BLOCK) : 6'd0;
    row = setting <= 5'(LAST_SETTING) ? rows[base + {1'b0, setting}] : rows[base];
    check_row = '0;
    check_used = '0;
    if (check_setting <= 5'(LAST_SETTING)) begin
      for (int block = 0; block < 3; block++) begin
        check_row = rows[6'(block * BLOCK) + {1'b0, check_setting}];
        check_used = check_used | used(check_row);
      end
    end
  end

  assign check_ok = check_setting <= 5'(LAST_SETTING) && (parked(check_swing) & check_used) == '0;

  // enables in tx_driver port order
  logic [20:0] enables_next;
  logic [4:0] park;
  logic [2:0] mode;

  always_comb begin
    park = parked(swing);
    enables_next = '0;
    enables_next[0] = row[17:15] == DRIVE;
    for (int segment = 0; segment < 5; segment++) begin
      mode = row[3*(4-segment)+:3];
      if (park[4-segment]) begin
        enables_next[1+4*segment+1] = 1'b1;
      end else if (mode != OFF) begin
        enables_next[1+4*segment] = 1'b1;
        enables_next[1+4*segment+1] = mode == SHUNT;
        enables_next[1+4*segment+2] = mode == SPLIT_UP;
        enables_next[1+4*segment+3] = mode == SPLIT_DOWN;
      end
    end
  end

  // balance code of the same track and setting
  logic [7:0] bal_next;

  assign bal_next = setting <= 5'(LAST_SETTING) ? balance[base + {1'b0, setting}] : balance[base];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enables <= '0;
      bal_code <= '0;
    end else begin
      enables <= enables_next;
      bal_code <= bal_next;
    end
  end

endmodule
