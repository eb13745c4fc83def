* tx_top as the behavioural stand-in, with the pads swapped
.subckt tx_top ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ m15_0 m15_1 m15_2 m8_0 m8_1 m8_2 m4_0 m4_1 m4_2 m2a_0 m2a_1 m2a_2 m2b_0 m2b_1 m2b_2 m1_0 m1_1 m1_2
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 drv_en txp txn vdd vddtx vss
xcore ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ m15_0 m15_1 m15_2 m8_0 m8_1 m8_2 m4_0 m4_1 m4_2 m2a_0 m2a_1 m2a_2 m2b_0 m2b_1 m2b_2 m1_0 m1_1 m1_2
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 drv_en txp txn vdd vddtx vss standin_core invert=1
.ends tx_top
