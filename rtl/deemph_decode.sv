`timescale 1ns/1ps

// Setting and swing to the static segment enables of tx_driver. Each setting's row of the
// decode table gives a mode to every segment, and the swing field parks s1, s2b and s4 in
// permanent shunt (shunt enable without drive). A second port tells regs whether a
// candidate pair can be built, which is never the case when a parked segment is one the
// setting's row uses for de-emphasis.
module deemph_decode #(
    parameter TABLE = "rtl/deemph_table.mem"
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  setting,
    input  logic [2:0]  swing,
    input  logic [4:0]  check_setting,
    input  logic [2:0]  check_swing,
    output logic        check_ok,
    output logic [20:0] enables
);

  localparam logic [2:0] OFF = 3'd0, DRIVE = 3'd1, SHUNT = 3'd2, SPLIT_UP = 3'd3, SPLIT_DOWN = 3'd4;
  localparam int LAST_SETTING = 16;

  logic [17:0] rows[0:LAST_SETTING];

  initial $readmemb(TABLE, rows);

  // segments s8, s4, s2a, s2b, s1 as bits 4 to 0
  function automatic logic [4:0] parked(input logic [2:0] field);
    parked = {1'b0, field[2], 1'b0, field[1], field[0]};
  endfunction

  function automatic logic [4:0] used(input logic [17:0] row);
    for (int segment = 0; segment < 5; segment++) used[segment] = row[3*segment+:3] != DRIVE;
  endfunction

  logic [17:0] check_row, row;

  always_comb begin
    check_row = check_setting <= 5'(LAST_SETTING) ? rows[check_setting] : '0;
    row = setting <= 5'(LAST_SETTING) ? rows[setting] : rows[0];
  end

  assign check_ok = check_setting <= 5'(LAST_SETTING) && (parked(check_swing) & used(check_row)) == '0;

  // enables in tx_driver port order: s15_drive, then drive, shunt, up, down of s8 to s1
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enables <= '0;
    else enables <= enables_next;
  end

endmodule
