* tx_ser8: 8:4 on ck4, 4:2 on ck2, half-rate line decode and one 2:1 on ck for each segment line
.subckt tx_ser8 ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 ck ckb ck2 ck2b ck4 ck4b data data_b rise
+ rise_b fall fall_b trans trans_b trans_steady vdd vdd_line vss

* Every tx_mux2 inverts. The 8:4 and 4:2 stages give the half-rate streams the polarity of ser,
* and each line multiplexer inverts the decode output it takes.

* 8:4, each mux sends its a input while ck4 is high
xmux_p ser0 ser4 ck4 ck4b word_p nc_p vdd vss tx_mux2
xmux_q ser2 ser6 ck4 ck4b word_q nc_q vdd vss tx_mux2
xmux_r ser1 ser5 ck4 ck4b word_r nc_r vdd vss tx_mux2
xmux_s ser3 ser7 ck4 ck4b word_s nc_s vdd vss tx_mux2

* 4:2, even bits on even and odd bits on odd
xmux_even word_p word_q ck2 ck2b even q_held vdd vss tx_mux2
xmux_odd word_r word_s ck2 ck2b odd s_held vdd vss tx_mux2

* the slot before, on the same ck2 edges as even and odd
* While ck2 is high the a latch holds the q or s bit of the ck2 period before, and while ck2 is
* low the retimed b latch holds this period's p or r bit, so prev_odd(k) = odd(k-1) and
* prev_even(k) = even(k-1). A flop on one ck2 edge would hold one bit for two slots.
xmux_prev_odd s_held word_r ck2 ck2b prev_odd nc_prev_odd vdd vss tx_mux2
xmux_prev_even q_held word_p ck2 ck2b prev_even nc_prev_even vdd vss tx_mux2

* the four streams retimed on ck
* Each mux takes one stream on both inputs, so it is a flop on the rising edge of ck with an
* inverted output. The 4:2 and previous-slot stages deliver 200 ps (fast) to 410 ps (slow) after
* ck rises, which would leave the decode 300 ps at slow before the line multiplexers sample; from
* these flops it has almost the whole slot at every corner.
xmux_ret_even even even ck ckb even_c nc_ret_even vdd_line vss tx_mux2
xmux_ret_odd odd odd ck ckb odd_c nc_ret_odd vdd_line vss tx_mux2
xmux_ret_prev_odd prev_odd prev_odd ck ckb prev_odd_c nc_ret_prev_odd vdd_line vss tx_mux2
xmux_ret_prev_even prev_even prev_even ck ckb prev_even_c nc_ret_prev_even vdd_line vss tx_mux2

* half-rate line functions, 2 UI to settle
* The decode sees the complement of every bit. The transition functions don't change when both
* bits are complemented, rise and fall trade places, and its data inverters give the true bits
* back, so its rise outputs feed the fall multiplexers, its data outputs the data_b multiplexer
* and its buffered copies of the inputs the data multiplexer.
xdec even_c odd_c prev_odd_c prev_even_c data_b_ev data_b_od fall_ev fall_od fall_b_ev fall_b_od
+ rise_ev rise_od rise_b_ev rise_b_od trans_ev trans_od trans_b_ev trans_b_od trans_steady_ev
+ trans_steady_od data_ev data_od vdd_line vss tx_linedec

* line multiplexers, all on the same ck edge: even slot while ck is high, odd slot while it is low
xmux_data data_ev data_od ck ckb data nc_data vdd_line vss tx_mux2
xmux_data_b data_b_ev data_b_od ck ckb data_b nc_data_b vdd_line vss tx_mux2
xmux_rise rise_ev rise_od ck ckb rise nc_rise vdd_line vss tx_mux2
xmux_rise_b rise_b_ev rise_b_od ck ckb rise_b nc_rise_b vdd_line vss tx_mux2
xmux_fall fall_ev fall_od ck ckb fall nc_fall vdd_line vss tx_mux2
xmux_fall_b fall_b_ev fall_b_od ck ckb fall_b nc_fall_b vdd_line vss tx_mux2
xmux_trans trans_ev trans_od ck ckb trans nc_trans vdd_line vss tx_mux2
xmux_trans_b trans_b_ev trans_b_od ck ckb trans_b nc_trans_b vdd_line vss tx_mux2

* class line of the bit and the two before it
xmux_trans_steady trans_steady_ev trans_steady_od ck ckb trans_steady nc_trans_steady vdd_line vss
+ tx_mux2

* wire-load estimates of the routes between stages
cw_word_p word_p vss 4f
cw_word_q word_q vss 4f
cw_word_r word_r vss 4f
cw_word_s word_s vss 4f
cw_q_held q_held vss 3f
cw_s_held s_held vss 3f
cw_even even vss 8f
cw_odd odd vss 8f
cw_prev_odd prev_odd vss 6f
cw_prev_even prev_even vss 6f
cw_even_c even_c vss 8f
cw_odd_c odd_c vss 8f
cw_prev_odd_c prev_odd_c vss 6f
cw_prev_even_c prev_even_c vss 6f

* decode outputs to their multiplexers
cw_data_ev data_ev vss 3f
cw_data_od data_od vss 3f
cw_data_b_ev data_b_ev vss 3f
cw_data_b_od data_b_od vss 3f
cw_rise_ev rise_ev vss 3f
cw_rise_od rise_od vss 3f
cw_rise_b_ev rise_b_ev vss 3f
cw_rise_b_od rise_b_od vss 3f
cw_fall_ev fall_ev vss 3f
cw_fall_od fall_od vss 3f
cw_fall_b_ev fall_b_ev vss 3f
cw_fall_b_od fall_b_od vss 3f
cw_trans_ev trans_ev vss 3f
cw_trans_od trans_od vss 3f
cw_trans_b_ev trans_b_ev vss 3f
cw_trans_b_od trans_b_od vss 3f
cw_trans_steady_ev trans_steady_ev vss 3f
cw_trans_steady_od trans_steady_od vss 3f

cw_ck4 ck4 vss 12f
cw_ck4b ck4b vss 12f
cw_ck2 ck2 vss 10f
cw_ck2b ck2b vss 10f

* ck and ckb run along the thirteen multiplexers on ck, about 70 um
cw_ck ck vss 14f
cw_ckb ckb vss 14f
.ends tx_ser8
