* tx_top: clocks, serializer and driver of one lane
.subckt tx_top ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ m15_0 m15_1 m15_2 m8_0 m8_1 m8_2 m4_0 m4_1 m4_2 m2a_0 m2a_1 m2a_2 m2b_0 m2b_1 m2b_2 m1_0 m1_1 m1_2
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 drv_en txp txn vdd vddtx vss

* clocks (clk_ser is ck4 itself, loaded by the RTL clock tree)
xclkbuf ckin_p ckin_n por_n ck ckb rst_n vdd vss tx_clkbuf
xdiv1 ck ckb rst_n ck2 ck2b vdd vss tx_div2
xdiv2 ck2 ck2b rst_n clk_ser ck4b vdd vss tx_div2
xdiv3 clk_ser ck4b rst_n clk_word clk_wordb vdd vss tx_div2

* serializer
xser ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck ckb ck2 ck2b clk_ser ck4b dm dp vdd vss tx_ser8

* driver
xdrv dm dp m15_0 m15_1 m15_2 m8_0 m8_1 m8_2 m4_0 m4_1 m4_2 m2a_0 m2a_1 m2a_2 m2b_0 m2b_1 m2b_2
+ m1_0 m1_1 m1_2 pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 drv_en txp txn vdd vddtx vss tx_driver

* wire-load estimates of the long routes between blocks
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_dm dm vss 15f
cw_dp dp vss 15f
.ends tx_top
