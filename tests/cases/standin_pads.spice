* Behavioural stand-in for tx_driver: a known-answer input of the lane bench tests, never a design view
* The pads are a 1.0 Vppd open-circuit source behind 50 ohm on each side with 100 ps linear edges,
* starting 1 ps after dm crosses 0.6 V. The enables, codes and balance code are not used. invert=1 swaps the pads.
.subckt tx_driver dm dp drv_en
+ s15_drive s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt
+ s2a_up s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 bal0 bal1 bal2 bal3
+ txp txn vdd_seg vdd vddtx vss params: invert=0
cdm dm vss 30f
cdp dp vss 30f
adm [dm] [data] standin_pads_adc
adata [data] [level] standin_pads_dac
btxp txp_src vss V = v(vddtx, vss) / 2 + (1 - 2 * {invert}) * 0.25 * (2 * v(level) - 1)
btxn txn_src vss V = v(vddtx, vss) / 2 - (1 - 2 * {invert}) * 0.25 * (2 * v(level) - 1)
rtxp txp_src txp 50
rtxn txn_src txn 50
.model standin_pads_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model standin_pads_dac dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
.ends tx_driver
