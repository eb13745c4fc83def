* tx_driver: segment logic, pre-drivers and output stage of both pads
.subckt tx_driver data data_b rise rise_b fall fall_b trans trans_b trans_steady drv_en s15_drive
+ s8_drive s8_shunt s8_up s8_down s4_drive s4_shunt s4_up s4_down s2a_drive s2a_shunt s2a_up
+ s2a_down s2b_drive s2b_shunt s2b_up s2b_down s1_drive s1_shunt s1_up s1_down pu0 pu1 pu2 pu3 pu4
+ pu5 pd0 pd1 pd2 pd3 pd4 pd5 bs0 bs1 bs2 bs3 bts0 bts1 bts2 bts3 txp txn vdd_seg vdd vddtx vss

* segment logic
xc15 data data_b rise rise_b fall fall_b trans trans_b s15_drive drv_en c15_pu c15_pub c15_pd
+ c15_pdb vdd_seg vss tx_segdrv
xc8 data data_b rise rise_b fall fall_b trans trans_b s8_drive s8_shunt s8_up s8_down drv_en
+ c8_pu c8_pub c8_pd c8_pdb c8_sh c8_shb vdd_seg vss tx_segctl
xc4 data data_b rise rise_b fall fall_b trans trans_b s4_drive s4_shunt s4_up s4_down drv_en
+ c4_pu c4_pub c4_pd c4_pdb c4_sh c4_shb vdd_seg vss tx_segctl
xc2a data data_b rise rise_b fall fall_b trans trans_b s2a_drive s2a_shunt s2a_up s2a_down drv_en
+ c2a_pu c2a_pub c2a_pd c2a_pdb c2a_sh c2a_shb vdd_seg vss tx_segctl
xc2b data data_b rise rise_b fall fall_b trans trans_b s2b_drive s2b_shunt s2b_up s2b_down drv_en
+ c2b_pu c2b_pub c2b_pd c2b_pdb c2b_sh c2b_shb vdd_seg vss tx_segctl
xc1 data data_b rise rise_b fall fall_b trans trans_b s1_drive s1_shunt s1_up s1_down drv_en
+ c1_pu c1_pub c1_pd c1_pdb c1_sh c1_shb vdd_seg vss tx_segctl

* txp pre-drivers
* s15 is the late group of the pad-edge stagger, delayed by the first inverter of each tx_segdrv request
xp15 c15_pu c15_pdb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 p15_ub p15_u0 p15_u1 p15_u2
+ p15_u3 p15_u4 p15_u5 p15_db p15_d0 p15_d1 p15_d2 p15_d3 p15_d4 p15_d5 vdd vss tx_predrv_trim
xp8 c8_pu c8_pdb c8_sh c8_shb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 p8_ub p8_u0 p8_u1
+ p8_u2 p8_u3 p8_u4 p8_u5 p8_db p8_d0 p8_d1 p8_d2 p8_d3 p8_d4 p8_d5 p8_sn p8_sp vdd vss
+ tx_predrv_trim8
xp4 c4_pu c4_pdb c4_sh c4_shb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 p4_ub p4_u0 p4_u1
+ p4_u2 p4_u3 p4_u4 p4_u5 p4_db p4_d0 p4_d1 p4_d2 p4_d3 p4_d4 p4_d5 p4_sn p4_sp vdd vss
+ tx_predrv_trim4
xp2a c2a_pu c2a_pdb c2a_sh c2a_shb p2a_u p2a_d p2a_sn p2a_sp vdd vss tx_predrv_fixed
xp2b c2b_pu c2b_pdb c2b_sh c2b_shb p2b_u p2b_d p2b_sn p2b_sp vdd vss tx_predrv_fixed
xp1 c1_pu c1_pdb c1_sh c1_shb p1_u p1_d p1_sn p1_sp vdd vss tx_predrv_fixed

* txn pre-drivers, the txp pull-down request drives the txn pull-up
xn15 c15_pd c15_pub pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 n15_ub n15_u0 n15_u1 n15_u2
+ n15_u3 n15_u4 n15_u5 n15_db n15_d0 n15_d1 n15_d2 n15_d3 n15_d4 n15_d5 vdd vss tx_predrv_trim
xn8 c8_pd c8_pub c8_sh c8_shb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 n8_ub n8_u0 n8_u1
+ n8_u2 n8_u3 n8_u4 n8_u5 n8_db n8_d0 n8_d1 n8_d2 n8_d3 n8_d4 n8_d5 n8_sn n8_sp vdd vss
+ tx_predrv_trim8
xn4 c4_pd c4_pub c4_sh c4_shb pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 n4_ub n4_u0 n4_u1
+ n4_u2 n4_u3 n4_u4 n4_u5 n4_db n4_d0 n4_d1 n4_d2 n4_d3 n4_d4 n4_d5 n4_sn n4_sp vdd vss
+ tx_predrv_trim4
xn2a c2a_pd c2a_pub c2a_sh c2a_shb n2a_u n2a_d n2a_sn n2a_sp vdd vss tx_predrv_fixed
xn2b c2b_pd c2b_pub c2b_sh c2b_shb n2b_u n2b_d n2b_sn n2b_sp vdd vss tx_predrv_fixed
xn1 c1_pd c1_pub c1_sh c1_shb n1_u n1_d n1_sn n1_sp vdd vss tx_predrv_fixed

* output stage
xout p15_ub p15_u0 p15_u1 p15_u2 p15_u3 p15_u4 p15_u5 p15_db p15_d0 p15_d1 p15_d2 p15_d3 p15_d4
+ p15_d5 p8_ub p8_u0 p8_u1 p8_u2 p8_u3 p8_u4 p8_u5 p8_db p8_d0 p8_d1 p8_d2 p8_d3 p8_d4 p8_d5 p8_sn
+ p8_sp p4_ub p4_u0 p4_u1 p4_u2 p4_u3 p4_u4 p4_u5 p4_db p4_d0 p4_d1 p4_d2 p4_d3 p4_d4 p4_d5 p4_sn
+ p4_sp p2a_u p2a_d p2a_sn p2a_sp p2b_u p2b_d p2b_sn p2b_sp p1_u p1_d p1_sn p1_sp n15_ub n15_u0
+ n15_u1 n15_u2 n15_u3 n15_u4 n15_u5 n15_db n15_d0 n15_d1 n15_d2 n15_d3 n15_d4 n15_d5 n8_ub n8_u0
+ n8_u1 n8_u2 n8_u3 n8_u4 n8_u5 n8_db n8_d0 n8_d1 n8_d2 n8_d3 n8_d4 n8_d5 n8_sn n8_sp n4_ub n4_u0
+ n4_u1 n4_u2 n4_u3 n4_u4 n4_u5 n4_db n4_d0 n4_d1 n4_d2 n4_d3 n4_d4 n4_d5 n4_sn n4_sp n2a_u n2a_d
+ n2a_sn n2a_sp n2b_u n2b_d n2b_sn n2b_sp n1_u n1_d n1_sn n1_sp txp txn vddtx vss tx_outstage

* supply balance: one leg set on every non-transition bit, one on a transition after a non-transition bit
xbal_s trans_b bs0 bs1 bs2 bs3 vdd vddtx vss tx_balance
xbal_ts trans_steady bts0 bts1 bts2 bts3 vdd vddtx vss tx_balance

* wire-load estimates
* the retimed lines run from tx_ser8 along the six segment cells, about 50 um
cw_data data vss 10f
cw_data_b data_b vss 10f
cw_rise rise vss 10f
cw_rise_b rise_b vss 10f
cw_fall fall vss 10f
cw_fall_b fall_b vss 10f
cw_trans trans vss 10f
cw_trans_b trans_b vss 10f
* trans_b ends at tx_balance beyond the last segment cell, and the class line runs the same way
cw_trans_steady trans_steady vss 10f

* The segment cells sit between the two pads' pre-drivers. pu and pdb run to
* the txp side, pd and pub to the txn side, and sh and shb to both. s15 has no
* shunt gate, so tx_segdrv has no sh or shb output.
cw15_pu c15_pu vss 8f
cw15_pub c15_pub vss 8f
cw15_pd c15_pd vss 8f
cw15_pdb c15_pdb vss 8f
cw8_pu c8_pu vss 8f
cw8_pub c8_pub vss 8f
cw8_pd c8_pd vss 8f
cw8_pdb c8_pdb vss 8f
cw8_sh c8_sh vss 15f
cw8_shb c8_shb vss 15f
cw4_pu c4_pu vss 8f
cw4_pub c4_pub vss 8f
cw4_pd c4_pd vss 8f
cw4_pdb c4_pdb vss 8f
cw4_sh c4_sh vss 15f
cw4_shb c4_shb vss 15f
cw2a_pu c2a_pu vss 8f
cw2a_pub c2a_pub vss 8f
cw2a_pd c2a_pd vss 8f
cw2a_pdb c2a_pdb vss 8f
cw2a_sh c2a_sh vss 15f
cw2a_shb c2a_shb vss 15f
cw2b_pu c2b_pu vss 8f
cw2b_pub c2b_pub vss 8f
cw2b_pd c2b_pd vss 8f
cw2b_pdb c2b_pdb vss 8f
cw2b_sh c2b_sh vss 15f
cw2b_shb c2b_shb vss 15f
cw1_pu c1_pu vss 8f
cw1_pub c1_pub vss 8f
cw1_pd c1_pd vss 8f
cw1_pdb c1_pdb vss 8f
cw1_sh c1_sh vss 15f
cw1_shb c1_shb vss 15f

.ends tx_driver
