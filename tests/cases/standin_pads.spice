* Behavioural stand-in for tx_driver: a known-answer input of the lane bench tests, never a design view
* The pads are a 1.0 Vppd open-circuit source behind 50 ohm on each side with 100 ps linear edges,
* starting 1 ps after the data line crosses 0.6 V. Every segment line carries 30 fF, and only the
* data line is read. The class lines, enables, codes and balance codes are not used. invert=1 swaps the pads.
.subckt tx_driver data data_b rise rise_b fall fall_b trans trans_b trans_steady
+ drv_en
+ s15_drive s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt
+ s2a_up s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3
+ txp txn vdd_seg vdd vddtx vss params: invert=0
cdata data vss 30f
cdata_b data_b vss 30f
crise rise vss 30f
crise_b rise_b vss 30f
cfall fall vss 30f
cfall_b fall_b vss 30f
ctrans trans vss 30f
ctrans_b trans_b vss 30f
bsense sense vss V = v(data, vss)
asense [sense] [bit] standin_pads_adc
abit [bit] [level] standin_pads_dac
btxp txp_src vss V = v(vddtx, vss) / 2 + (1 - 2 * {invert}) * 0.25 * (2 * v(level) - 1)
btxn txn_src vss V = v(vddtx, vss) / 2 - (1 - 2 * {invert}) * 0.25 * (2 * v(level) - 1)
rtxp txp_src txp 50
rtxn txn_src txn 50
.model standin_pads_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model standin_pads_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.ends tx_driver
