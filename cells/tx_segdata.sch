v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {data functions of dm and dp, formed once for the six segments} -600 -240 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=dm}
C {ipin.sym} -600 40 0 0 {name=p2 lab=dp}
C {opin.sym} -500 80 0 0 {name=p3 lab=data}
C {opin.sym} -500 120 0 0 {name=p4 lab=data_b}
C {opin.sym} -500 160 0 0 {name=p5 lab=rise}
C {opin.sym} -500 200 0 0 {name=p6 lab=rise_b}
C {opin.sym} -500 240 0 0 {name=p7 lab=fall}
C {opin.sym} -500 280 0 0 {name=p8 lab=fall_b}
C {opin.sym} -500 320 0 0 {name=p9 lab=trans}
C {opin.sym} -500 360 0 0 {name=p10 lab=trans_b}
C {iopin.sym} -600 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 440 0 0 {name=p12 lab=vss}
T {dm rails} -20 -140 0 0 0.3 0.3 {}
T {input, about 3.5 fF on the dm line} -60 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdm_in_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mdm_in_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
N 20 30 20 70 {lab=dm1}
N -20 0 -20 100 {lab=dm}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=dm}
N 20 50 180 50 {lab=dm1}
T {splits the phases} 160 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mdm_split_p l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mdm_split_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l9 lab=vss}
N 220 30 220 70 {lab=dm2}
N 180 0 180 100 {lab=dm1}
N 220 50 380 50 {lab=dm2}
T {pass gate, delay of the splitting inverter} 140 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mdm_pass_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mdm_pass_p l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l13 lab=vdd}
N 100 50 100 270 {lab=dm1}
N 100 270 220 270 {lab=dm1}
N 220 270 320 270 {lab=dm1}
N 220 330 320 330 {lab=dm3}
N 320 330 320 350 {lab=dm3}
N 320 350 380 350 {lab=dm3}
T {rails, 16 to 20 um of gate each} 380 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mmc_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mmc_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l17 lab=vss}
N 420 30 420 70 {lab=mc}
N 380 0 380 100 {lab=dm2}
N 420 50 580 50 {lab=mc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mmt_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mmt_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l21 lab=vss}
N 420 330 420 370 {lab=mt}
N 380 300 380 400 {lab=dm3}
N 420 350 580 350 {lab=mt}
T {weak cross-coupling aligns the rails} 560 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mmt_keep_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mmt_keep_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l25 lab=vss}
N 620 30 620 70 {lab=mt}
N 580 0 580 100 {lab=mc}
N 620 50 700 50 {lab=mt}
N 700 50 700 250 {lab=mt}
N 700 250 500 250 {lab=mt}
N 500 250 500 350 {lab=mt}
C {lab_pin.sym} 700 150 0 1 {name=l26 lab=mt}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mmc_keep_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mmc_keep_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=vss}
N 620 330 620 370 {lab=mc}
N 580 300 580 400 {lab=mt}
N 620 350 760 350 {lab=mc}
N 760 350 760 -70 {lab=mc}
N 760 -70 480 -70 {lab=mc}
N 480 -70 480 50 {lab=mc}
C {lab_pin.sym} 760 150 0 1 {name=l31 lab=mc}
T {dp rails} -20 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mdp_in_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mdp_in_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l35 lab=vss}
N 20 630 20 670 {lab=dp1}
N -20 600 -20 700 {lab=dp}
C {lab_pin.sym} -20 650 0 0 {name=l36 lab=dp}
N 20 650 180 650 {lab=dp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mdp_split_p l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=Mdp_split_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=vss}
N 220 630 220 670 {lab=dp2}
N 180 600 180 700 {lab=dp1}
N 220 650 380 650 {lab=dp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=Mdp_pass_n l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=Mdp_pass_p l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l44 lab=vdd}
N 100 650 100 870 {lab=dp1}
N 100 870 220 870 {lab=dp1}
N 220 870 320 870 {lab=dp1}
N 220 930 320 930 {lab=dp3}
N 320 930 320 950 {lab=dp3}
N 320 950 380 950 {lab=dp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mpc_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=Mpc_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 420 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l48 lab=vss}
N 420 630 420 670 {lab=pc}
N 380 600 380 700 {lab=dp2}
N 420 650 580 650 {lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Mpt_p l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Mpt_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l52 lab=vss}
N 420 930 420 970 {lab=pt}
N 380 900 380 1000 {lab=dp3}
N 420 950 580 950 {lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mpt_keep_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mpt_keep_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 620 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l56 lab=vss}
N 620 630 620 670 {lab=pt}
N 580 600 580 700 {lab=pc}
N 620 650 700 650 {lab=pt}
N 700 650 700 850 {lab=pt}
N 700 850 500 850 {lab=pt}
N 500 850 500 950 {lab=pt}
C {lab_pin.sym} 700 750 0 1 {name=l57 lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mpc_keep_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mpc_keep_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l61 lab=vss}
N 620 930 620 970 {lab=pc}
N 580 900 580 1000 {lab=pt}
N 620 950 760 950 {lab=pc}
N 760 950 760 530 {lab=pc}
N 760 530 480 530 {lab=pc}
N 480 530 480 650 {lab=pc}
C {lab_pin.sym} 760 750 0 1 {name=l62 lab=pc}
T {wire-load estimates, rails to the function gates} 380 1160 0 0 0.15 0.15 {}
C {capa.sym} 400 1250 0 0 {name=Cw_mt m=1 value=2f}
C {lab_pin.sym} 400 1220 0 0 {name=l63 lab=mt}
C {lab_pin.sym} 400 1280 0 0 {name=l64 lab=vss}
C {capa.sym} 500 1250 0 0 {name=Cw_mc m=1 value=2f}
C {lab_pin.sym} 500 1220 0 0 {name=l65 lab=mc}
C {lab_pin.sym} 500 1280 0 0 {name=l66 lab=vss}
C {capa.sym} 600 1250 0 0 {name=Cw_pt m=1 value=2f}
C {lab_pin.sym} 600 1220 0 0 {name=l67 lab=pt}
C {lab_pin.sym} 600 1280 0 0 {name=l68 lab=vss}
C {capa.sym} 700 1250 0 0 {name=Cw_pc m=1 value=2f}
C {lab_pin.sym} 700 1220 0 0 {name=l69 lab=pc}
C {lab_pin.sym} 700 1280 0 0 {name=l70 lab=vss}
T {functions, each drives one shared line to the six segment cells} 980 -140 0 0 0.3 0.3 {}
T {data = dm, 2.9 um for a 34 fF line (10 fF wire and twelve mux inputs)} 960 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mdata_p l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mdata_n l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l74 lab=vss}
N 1020 30 1020 70 {lab=data}
N 980 0 980 100 {lab=mc}
C {lab_pin.sym} 980 50 0 0 {name=l75 lab=mc}
C {lab_pin.sym} 1020 50 0 1 {name=l76 lab=data}
T {data_b = not dm} 960 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mdata_b_p l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mdata_b_n l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1020 530 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l80 lab=vss}
N 1020 430 1020 470 {lab=data_b}
N 980 400 980 500 {lab=mt}
C {lab_pin.sym} 980 450 0 0 {name=l81 lab=mt}
C {lab_pin.sym} 1020 450 0 1 {name=l82 lab=data_b}
T {rise = dm and not dp, stacked PMOS 3.45 um so both edges keep time with data} 1160 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mrise_pa l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 70 0 0 {name=Mrise_pb l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mrise_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mrise_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 30 1220 40 {lab=rise_m}
N 1220 100 1220 170 {lab=rise}
N 1220 170 1320 170 {lab=rise}
C {lab_pin.sym} 1180 0 0 0 {name=l83 lab=mc}
C {lab_pin.sym} 1180 70 0 0 {name=l84 lab=pt}
C {lab_pin.sym} 1180 200 0 0 {name=l85 lab=mc}
C {lab_pin.sym} 1280 200 0 0 {name=l86 lab=pt}
C {lab_pin.sym} 1220 -30 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1220 70 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l94 lab=rise}
T {rise_b, stacked NMOS 1.5 um so both edges keep time with data_b} 1160 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mrise_b_pa l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=Mrise_b_pb l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mrise_b_na l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 570 0 0 {name=Mrise_b_nb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 430 1220 470 {lab=rise_b}
N 1320 430 1320 450 {lab=rise_b}
N 1220 450 1320 450 {lab=rise_b}
N 1220 530 1220 540 {lab=rise_b_m}
N 1180 400 1180 500 {lab=mt}
C {lab_pin.sym} 1180 450 0 0 {name=l95 lab=mt}
C {lab_pin.sym} 1280 400 0 0 {name=l96 lab=pc}
C {lab_pin.sym} 1180 570 0 0 {name=l97 lab=pc}
C {lab_pin.sym} 1220 370 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 370 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 1320 400 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 570 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l105 lab=rise_b}
T {fall = dp and not dm, stack sized as rise} 1460 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mfall_pa l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 70 0 0 {name=Mfall_pb l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mfall_na l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mfall_nb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 30 1520 40 {lab=fall_m}
N 1520 100 1520 170 {lab=fall}
N 1520 170 1620 170 {lab=fall}
C {lab_pin.sym} 1480 0 0 0 {name=l106 lab=mt}
C {lab_pin.sym} 1480 70 0 0 {name=l107 lab=pc}
C {lab_pin.sym} 1480 200 0 0 {name=l108 lab=mt}
C {lab_pin.sym} 1580 200 0 0 {name=l109 lab=pc}
C {lab_pin.sym} 1520 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 70 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1620 170 0 1 {name=l117 lab=fall}
T {fall_b, stack sized as rise_b} 1460 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mfall_b_pa l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Mfall_b_pb l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mfall_b_na l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 570 0 0 {name=Mfall_b_nb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 430 1520 470 {lab=fall_b}
N 1620 430 1620 450 {lab=fall_b}
N 1520 450 1620 450 {lab=fall_b}
N 1520 530 1520 540 {lab=fall_b_m}
N 1480 400 1480 500 {lab=mc}
C {lab_pin.sym} 1480 450 0 0 {name=l118 lab=mc}
C {lab_pin.sym} 1580 400 0 0 {name=l119 lab=pt}
C {lab_pin.sym} 1480 570 0 0 {name=l120 lab=pt}
C {lab_pin.sym} 1520 370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1620 370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1520 500 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1520 570 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1620 450 0 1 {name=l128 lab=fall_b}
T {trans = dm xor dp, 4 um PMOS stacks so the shunt turns off ahead of the legs, 2 um NMOS stacks so the shunt turns on at once and a one-bit run reaches full swing at slow} 1760 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=Mtrans_pa1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Mtrans_pb1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 90 0 0 {name=Mtrans_pa2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 90 0 0 {name=Mtrans_pb2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mtrans_na1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 270 0 0 {name=Mtrans_nb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mtrans_na2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 270 0 0 {name=Mtrans_nb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 30 1920 30 {lab=trans_m}
N 1820 30 1820 60 {lab=trans_m}
N 1920 30 1920 60 {lab=trans_m}
N 1820 120 1920 120 {lab=trans}
N 1820 120 1820 170 {lab=trans}
N 1820 170 1920 170 {lab=trans}
N 1820 230 1820 240 {lab=trans_n1}
N 1920 230 1920 240 {lab=trans_n2}
N 1920 170 1980 170 {lab=trans}
C {lab_pin.sym} 1980 170 0 1 {name=l129 lab=trans}
C {lab_pin.sym} 1780 0 0 0 {name=l130 lab=mt}
C {lab_pin.sym} 1880 0 0 0 {name=l131 lab=pt}
C {lab_pin.sym} 1780 90 0 0 {name=l132 lab=mc}
C {lab_pin.sym} 1880 90 0 0 {name=l133 lab=pc}
C {lab_pin.sym} 1780 200 0 0 {name=l134 lab=mt}
C {lab_pin.sym} 1780 270 0 0 {name=l135 lab=pt}
C {lab_pin.sym} 1880 200 0 0 {name=l136 lab=mc}
C {lab_pin.sym} 1880 270 0 0 {name=l137 lab=pc}
C {lab_pin.sym} 1820 -30 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1920 -30 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1820 90 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1920 90 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1820 270 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1920 300 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1920 270 0 1 {name=l149 lab=vss}
T {trans_b = dm xnor dp, 2 um NMOS stacks for the same turn-off edge, 4 um PMOS stacks for the same turn-on edge as trans} 1760 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 430 0 0 {name=Mtrans_b_pa1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 430 0 0 {name=Mtrans_b_pb1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=Mtrans_b_pa2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 520 0 0 {name=Mtrans_b_pb2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 630 0 0 {name=Mtrans_b_na1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=Mtrans_b_nb1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 630 0 0 {name=Mtrans_b_na2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=Mtrans_b_nb2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 460 1920 460 {lab=trans_b_m}
N 1820 460 1820 490 {lab=trans_b_m}
N 1920 460 1920 490 {lab=trans_b_m}
N 1820 550 1920 550 {lab=trans_b}
N 1820 550 1820 600 {lab=trans_b}
N 1820 600 1920 600 {lab=trans_b}
N 1820 660 1820 670 {lab=trans_b_n1}
N 1920 660 1920 670 {lab=trans_b_n2}
N 1920 600 1980 600 {lab=trans_b}
C {lab_pin.sym} 1980 600 0 1 {name=l150 lab=trans_b}
C {lab_pin.sym} 1780 430 0 0 {name=l151 lab=mt}
C {lab_pin.sym} 1880 430 0 0 {name=l152 lab=pc}
C {lab_pin.sym} 1780 520 0 0 {name=l153 lab=mc}
C {lab_pin.sym} 1880 520 0 0 {name=l154 lab=pt}
C {lab_pin.sym} 1780 630 0 0 {name=l155 lab=mt}
C {lab_pin.sym} 1780 700 0 0 {name=l156 lab=pc}
C {lab_pin.sym} 1880 630 0 0 {name=l157 lab=mc}
C {lab_pin.sym} 1880 700 0 0 {name=l158 lab=pt}
C {lab_pin.sym} 1820 400 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1820 430 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 1920 400 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1920 430 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1920 520 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1820 630 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1820 730 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1920 630 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1920 730 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 1920 700 0 1 {name=l170 lab=vss}
