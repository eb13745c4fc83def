* tx_cal: ZQ replica, reference taps and comparators
.subckt tx_cal rep_en rep_step rep_shunt rep_bound comp_swap rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pu4
+ rep_pu5 rep_pd0 rep_pd1 rep_pd2 rep_pd3 rep_pd4 rep_pd5 comp_clk comp_out zq_pu zq_pd vdd vddtx vss

xrep rep_en rep_step rep_shunt rep_pu0 rep_pu1 rep_pu2 rep_pu3 rep_pu4 rep_pu5 rep_pd0 rep_pd1 rep_pd2
+ rep_pd3 rep_pd4 rep_pd5 zq_pu zq_pd vdd vddtx vss tx_replica
xref tap_hi tap_lo rep_shunt rep_bound vdd vss vddtx tx_zqref

* The shunt step compares zq_pu with the bound that tx_zqref puts on tap_hi on the NMOS comparator,
* then raises rep_step to compare zq_pd with tap_lo on the PMOS one. With rep_shunt high both drive
* copies stay on whatever rep_step is.
xcomp zq_pu tap_hi zq_pd tap_lo comp_clk comp_swap rep_step comp_out vdd vss tx_comp

* wire-load estimates: the pin routes to the comparator switches, and the taps
cwpu zq_pu vss 30f
cwpd zq_pd vss 30f
cwhi tap_hi vss 15f
cwlo tap_lo vss 15f
.ends
