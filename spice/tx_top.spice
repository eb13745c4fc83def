* tx_top: clocks, serializer and driver of one lane
.subckt tx_top ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ s15_drive s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt
+ s2a_up s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down
+ bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 drv_en txp
+ txn vdd_ck vdd_ser vdd vddtx vss

* clocks on vdd_ck (clk_ser is ck4 itself, loaded by the RTL clock tree)
xclkbuf ckin_p ckin_n por_n ck ckb rst_n vdd_ck vss tx_clkbuf
xdiv1 ck ckb rst_n ck2 ck2b vdd_ck vss tx_div2
xdiv2 ck2 ck2b rst_n clk_ser ck4b vdd_ck vss tx_div2
xdiv3 clk_ser ck4b rst_n clk_word clk_wordb vdd_ck vss tx_div2

* serializer, line decode and line multiplexers on vdd_ser
xser ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck ckb ck2 ck2b clk_ser ck4b data data_b rise rise_b
+ fall fall_b trans trans_b trans_steady vdd_ser vdd_ser vss tx_ser8

* driver, segment logic and pre-drivers both on vdd
xdrv data data_b rise rise_b fall fall_b trans trans_b trans_steady drv_en s15_drive s8_drive
+ s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt s2a_up s2a_down
+ s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down pu0 pu1 pu2 pu3 pu4 pu5 pd0
+ pd1 pd2 pd3 pd4 pd5 bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3 txp txn vdd vdd vddtx vss tx_driver

* wire-load estimates of the long routes between blocks
cw_ck ck vss 20f
cw_ckb ckb vss 20f

* line multiplexers sit at the end of the segment cells, 5 fF of route each
cw_data data vss 5f
cw_data_b data_b vss 5f
cw_rise rise vss 5f
cw_rise_b rise_b vss 5f
cw_fall fall vss 5f
cw_fall_b fall_b vss 5f
cw_trans trans vss 5f
cw_trans_b trans_b vss 5f
cw_trans_steady trans_steady vss 5f
.ends tx_top
