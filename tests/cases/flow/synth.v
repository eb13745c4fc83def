module tx_digital(clk_word, s15_drive, s8_drive, s8_shunt, s8_up, s8_down, s4_drive, s4_shunt, s4_up, s4_down,
  s2a_drive, s2a_shunt, s2a_up, s2a_down, s2b_drive, s2b_shunt, s2b_up, s2b_down, s1_drive, s1_shunt, s1_up, s1_down);
  input clk_word;
  output s15_drive, s8_drive, s8_shunt, s8_up, s8_down, s4_drive, s4_shunt, s4_up, s4_down;
  output s2a_drive, s2a_shunt, s2a_up, s2a_down, s2b_drive, s2b_shunt, s2b_up, s2b_down;
  output s1_drive, s1_shunt, s1_up, s1_down;
  wire _01_, _02_, _03_;
  sg13g2_dfrbpq_1 _10_ (.CLK(clk_word), .D(_01_), .Q(s15_drive), .RESET_B(_02_));
  sg13g2_buf_1 _11_ (.A(s15_drive), .X(s8_drive));
  sg13g2_nor2_1 _12_ (.A(_01_), .B(_03_), .Y(s8_shunt));
  sg13g2_nand2_1 _13_ (.A(_01_), .B(_03_), .Y(s8_up));
  sg13g2_inv_1 _14_ (.A(_03_), .Y(s8_down));
  sg13g2_buf_1 _15_ (.A(_01_), .X(s4_drive));
  sg13g2_buf_1 _16_ (.A(_03_), .X(s4_shunt));
  sg13g2_tielo _17_ (.L_LO(s4_up));
  sg13g2_buf_1 _18_ (.A(_02_), .X(s4_down));
  sg13g2_buf_1 _19_ (.A(_01_), .X(s2a_drive));
  sg13g2_buf_1 _20_ (.A(_02_), .X(s2a_shunt));
  sg13g2_buf_1 _21_ (.A(_03_), .X(s2a_up));
  sg13g2_inv_1 _22_ (.A(_01_), .Y(s2a_down));
  sg13g2_buf_1 _23_ (.A(_01_), .X(s2b_drive));
  sg13g2_buf_1 _24_ (.A(_02_), .X(s2b_shunt));
  sg13g2_buf_1 _25_ (.A(_03_), .X(s2b_up));
  sg13g2_inv_1 _26_ (.A(_02_), .Y(s2b_down));
  sg13g2_buf_1 _27_ (.A(_01_), .X(s1_drive));
  sg13g2_buf_1 _28_ (.A(_02_), .X(s1_shunt));
  sg13g2_inv_1 _29_ (.A(_03_), .Y(s1_up));
  assign s1_down = 1'b0;
endmodule
