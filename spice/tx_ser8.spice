* tx_ser8: 8:4 on ck4, 4:2 on ck2 and 2:1 on ck, with dp one UI behind dm
.subckt tx_ser8 ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck ckb ck2 ck2b ck4 ck4b dm dp vdd vss

* Every tx_mux2 inverts. The three stages and tx_serbuf make four inversions
* from ser to dm and dp.

* 8:4, each mux sends its a input while ck4 is high
xmux_p ser0 ser4 ck4 ck4b word_p nc_p vdd vss tx_mux2
xmux_q ser2 ser6 ck4 ck4b word_q nc_q vdd vss tx_mux2
xmux_r ser1 ser5 ck4 ck4b word_r nc_r vdd vss tx_mux2
xmux_s ser3 ser7 ck4 ck4b word_s nc_s vdd vss tx_mux2

* 4:2, even bits on half_even and odd bits on half_odd
xmux_even word_p word_q ck2 ck2b half_even nc_even vdd vss tx_mux2
xmux_odd word_r word_s ck2 ck2b half_odd nc_odd vdd vss tx_mux2

* 2:1 main stream
xmux_dm half_even half_odd ck ckb main odd_held vdd vss tx_mux2

* 2:1 post-cursor stream. Its a latch holds the previous odd bit (odd_held) over
* ck high and its b latches hold the current even bit over ck low, so dp(n) = dm(n-1).
xmux_dp odd_held half_even ck ckb post nc_dp vdd vss tx_mux2

* output drivers, 60 fF each
xbuf_dm main dm vdd vss tx_serbuf
xbuf_dp post dp vdd vss tx_serbuf

* wire-load estimates of the routes between stages
cw_word_p word_p vss 4f
cw_word_q word_q vss 4f
cw_word_r word_r vss 4f
cw_word_s word_s vss 4f
cw_half_even half_even vss 6f
cw_half_odd half_odd vss 4f
cw_odd_held odd_held vss 3f
cw_main main vss 2f
cw_post post vss 2f
cw_ck4 ck4 vss 12f
cw_ck4b ck4b vss 12f
cw_ck2 ck2 vss 6f
cw_ck2b ck2b vss 6f
cw_ck ck vss 4f
cw_ckb ckb vss 4f
.ends tx_ser8
