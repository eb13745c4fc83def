* tx_top as the behavioural stand-in, with the pads swapped
.subckt tx_top ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ s15_drive s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt
+ s2a_up s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down
+ bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ drv_en txp txn vdd_ck vdd_ser vdd vddtx vss
xcore ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ data data_b rise rise_b fall fall_b trans trans_b vdd_ck vdd_ser vss standin_core
xdrv data data_b rise rise_b fall fall_b trans trans_b trans_steady drv_en
+ s15_drive s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt
+ s2a_up s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3
+ txp txn vdd vdd vddtx vss tx_driver invert=1
.ends tx_top
