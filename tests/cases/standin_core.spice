* Behavioural stand-in for tx_top's clocks and serializer: a known-answer input of the lane bench
* tests, never a design view. Serial order and latency follow tx_top: bit 0 of each word first, and
* the word launched on clk_ser edge n leaves from edge n+2 on. data and data_b are CMOS levels on
* vdd_ser behind 100 ohm with 100 ps linear edges. rise, fall and trans sit low and their complements
* high, as on a stream without transitions, so only settings without de-emphasis mean anything
* here. drop=1 sends bit 4 of every word in place of bit 5.
.subckt standin_core ckin_p ckin_n por_n ser0 ser1 ser2 ser3 ser4 ser5 ser6 ser7 clk_ser clk_word
+ data data_b rise rise_b fall fall_b trans trans_b vdd_ck vdd_ser vss params: drop=0

* inputs
bsel ser5_sel vss V = {drop} > 0.5 ? v(ser4, vss) : v(ser5, vss)
aadc [vdd_ck ckin_p por_n ser0 ser1 ser2 ser3 ser4 ser5_sel ser6 ser7]
+ [one ck por w0 w1 w2 w3 w4 w5 w6 w7] standin_adc
ainvck ck ckb standin_inv
ainvpor por reset standin_inv

* dividers
atff2 one ck NULL reset ck2 ck2b standin_tff
atff4 one ck2 NULL reset ck4 ck4b standin_tff
atff8 one ck4 NULL reset ck8 ck8b standin_tff

* word registers, two clk_ser stages
ain0 w0 ck4 NULL NULL q0 q0b standin_dff
ain1 w1 ck4 NULL NULL q1 q1b standin_dff
ain2 w2 ck4 NULL NULL q2 q2b standin_dff
ain3 w3 ck4 NULL NULL q3 q3b standin_dff
ain4 w4 ck4 NULL NULL q4 q4b standin_dff
ain5 w5 ck4 NULL NULL q5 q5b standin_dff
ain6 w6 ck4 NULL NULL q6 q6b standin_dff
ain7 w7 ck4 NULL NULL q7 q7b standin_dff
aout0 q0 ck4 NULL NULL r0 r0b standin_dff
aout1 q1 ck4 NULL NULL r1 r1b standin_dff
aout2 q2 ck4 NULL NULL r2 r2b standin_dff
aout3 q3 ck4 NULL NULL r3 r3b standin_dff
aout4 q4 ck4 NULL NULL r4 r4b standin_dff
aout5 q5 ck4 NULL NULL r5 r5b standin_dff
aout6 q6 ck4 NULL NULL r6 r6b standin_dff
aout7 q7 ck4 NULL NULL r7 r7b standin_dff

* 8:1 select, bit i in the i-th UI after a clk_ser rising edge
asel0 [r0 ck4 ck2 ck] s0 standin_and
asel1 [r1 ck4 ck2 ckb] s1 standin_and
asel2 [r2 ck4 ck2b ck] s2 standin_and
asel3 [r3 ck4 ck2b ckb] s3 standin_and
asel4 [r4 ck4b ck2 ck] s4 standin_and
asel5 [r5 ck4b ck2 ckb] s5 standin_and
asel6 [r6 ck4b ck2b ck] s6 standin_and
asel7 [r7 ck4b ck2b ckb] s7 standin_and
aor [s0 s1 s2 s3 s4 s5 s6 s7] dout standin_or

* outputs
adata [dout] [aout] standin_dac_data
aclk [ck4 ck8] [aclk aword] standin_dac_clock
bdata data_src vss V = v(vdd_ser, vss) * v(aout)
bdata_b data_b_src vss V = v(vdd_ser, vss) * (1 - v(aout))
rdata data_src data 100
rdata_b data_b_src data_b 100
rrise vss rise 100
rrise_b vdd_ser rise_b 100
rfall vss fall 100
rfall_b vdd_ser fall_b 100
rtrans vss trans 100
rtrans_b vdd_ser trans_b 100
bclk clk_src vss V = v(vdd_ck, vss) * v(aclk)
bword word_src vss V = v(vdd_ck, vss) * v(aword)
rclk clk_src clk_ser 100
rword word_src clk_word 100

.model standin_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model standin_inv d_inverter(rise_delay=1p fall_delay=1p)
.model standin_tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model standin_dff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model standin_and d_and(rise_delay=1p fall_delay=1p)
.model standin_or d_or(rise_delay=1p fall_delay=1p)
.model standin_dac_data dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.model standin_dac_clock dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.ends standin_core
