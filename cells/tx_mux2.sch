v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ckb}
C {opin.sym} -400 160 0 0 {name=p5 lab=y}
C {opin.sym} -400 200 0 0 {name=p6 lab=b_retimed}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {y is the inverse of a while ck is high and of b while ck is low, both taken on rising ck} -400 -200 0 0 0.3 0.3 {}
T {b_retimed is b held from rising to the next rising ck, for the dp mux} -400 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_la_inc l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=la_x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=la_in_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sets a settling before select} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN_la_ind l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=la_in_n}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {sets a settling before select} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP_la_inc l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=la_x}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=la_in_p}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {sets a settling before select} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP_la_ind l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=la_in_p}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {sets a settling before select} 1220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN_la_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=a_held}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=la_x}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {drives select, matches b_retimed} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP_la_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=a_held}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=la_x}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {drives select, matches b_retimed} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_la_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=la_x}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=la_keep_n}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {keeper, small} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN_la_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l29 lab=la_keep_n}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=a_held}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vss}
T {keeper, small} 380 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP_la_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=la_x}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 860 170 0 1 {name=l35 lab=la_keep_p}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vdd}
T {keeper, small} 800 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP_la_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=la_keep_p}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=a_held}
C {lab_pin.sym} 1280 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vdd}
T {keeper, small} 1220 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN_lb_inc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=lb_x}
C {lab_pin.sym} 1660 200 0 0 {name=l42 lab=ckb}
C {lab_pin.sym} 1700 230 0 1 {name=l43 lab=lb_in_n}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vss}
T {latch input, FO3} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN_lb_ind l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=lb_in_n}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=b}
C {lab_pin.sym} 2120 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vss}
T {latch input, FO3} 2060 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_lb_inc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=lb_x}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=lb_in_p}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {latch input, FO3} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP_lb_ind l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l53 lab=lb_in_p}
C {lab_pin.sym} 400 400 0 0 {name=l54 lab=b}
C {lab_pin.sym} 440 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l56 lab=vdd}
T {latch input, FO3} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN_lb_out l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=b_early}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=lb_x}
C {lab_pin.sym} 860 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=vss}
T {drives second latch} 800 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MP_lb_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l61 lab=b_early}
C {lab_pin.sym} 1240 400 0 0 {name=l62 lab=lb_x}
C {lab_pin.sym} 1280 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l64 lab=vdd}
T {drives second latch} 1220 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN_lb_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=lb_x}
C {lab_pin.sym} 1660 400 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1700 430 0 1 {name=l67 lab=lb_keep_n}
C {lab_pin.sym} 1700 400 0 1 {name=l68 lab=vss}
T {keeper, small} 1640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MN_lb_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l69 lab=lb_keep_n}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=b_early}
C {lab_pin.sym} 2120 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=vss}
T {keeper, small} 2060 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP_lb_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=lb_x}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=lb_keep_p}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {keeper, small} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP_lb_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=lb_keep_p}
C {lab_pin.sym} 400 600 0 0 {name=l78 lab=b_early}
C {lab_pin.sym} 440 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l80 lab=vdd}
T {keeper, small} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MN_lr_inc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 lab=lr_x}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 860 630 0 1 {name=l83 lab=lr_in_n}
C {lab_pin.sym} 860 600 0 1 {name=l84 lab=vss}
T {sets b settling before select} 800 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MN_lr_ind l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l85 lab=lr_in_n}
C {lab_pin.sym} 1240 600 0 0 {name=l86 lab=b_early}
C {lab_pin.sym} 1280 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l88 lab=vss}
T {sets b settling before select} 1220 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MP_lr_inc l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=lr_x}
C {lab_pin.sym} 1660 600 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1700 570 0 1 {name=l91 lab=lr_in_p}
C {lab_pin.sym} 1700 600 0 1 {name=l92 lab=vdd}
T {sets b settling before select} 1640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MP_lr_ind l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=lr_in_p}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=b_early}
C {lab_pin.sym} 2120 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l96 lab=vdd}
T {sets b settling before select} 2060 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN_lr_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=b_retimed}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=lr_x}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {drives select and dp mux latch} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MP_lr_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l101 lab=b_retimed}
C {lab_pin.sym} 400 800 0 0 {name=l102 lab=lr_x}
C {lab_pin.sym} 440 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 440 800 0 1 {name=l104 lab=vdd}
T {drives select and dp mux latch} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MN_lr_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l105 lab=lr_x}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 860 830 0 1 {name=l107 lab=lr_keep_n}
C {lab_pin.sym} 860 800 0 1 {name=l108 lab=vss}
T {keeper, small} 800 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MN_lr_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l109 lab=lr_keep_n}
C {lab_pin.sym} 1240 800 0 0 {name=l110 lab=b_retimed}
C {lab_pin.sym} 1280 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1280 800 0 1 {name=l112 lab=vss}
T {keeper, small} 1220 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MP_lr_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l113 lab=lr_x}
C {lab_pin.sym} 1660 800 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 1700 770 0 1 {name=l115 lab=lr_keep_p}
C {lab_pin.sym} 1700 800 0 1 {name=l116 lab=vdd}
T {keeper, small} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MP_lr_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l117 lab=lr_keep_p}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=b_retimed}
C {lab_pin.sym} 2120 770 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vdd}
T {keeper, small} 2060 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN_sel_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=sel}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=a_held}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {select, sets clock-to-out} -40 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MP_sel_a l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l125 lab=sel}
C {lab_pin.sym} 400 1000 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 440 970 0 1 {name=l127 lab=a_held}
C {lab_pin.sym} 440 1000 0 1 {name=l128 lab=vdd}
T {select, wide for equal edges at dm} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MN_sel_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l129 lab=sel}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=ckb}
C {lab_pin.sym} 860 1030 0 1 {name=l131 lab=b_retimed}
C {lab_pin.sym} 860 1000 0 1 {name=l132 lab=vss}
T {select, sets clock-to-out} 800 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MP_sel_b l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l133 lab=sel}
C {lab_pin.sym} 1240 1000 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 1280 970 0 1 {name=l135 lab=b_retimed}
C {lab_pin.sym} 1280 1000 0 1 {name=l136 lab=vdd}
T {select, wide for equal edges at dm} 1220 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MN_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l137 lab=y}
C {lab_pin.sym} 1660 1000 0 0 {name=l138 lab=sel}
C {lab_pin.sym} 1700 1030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1700 1000 0 1 {name=l140 lab=vss}
T {FO3, ratio for equal edges at dm} 1640 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MP_out l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l141 lab=y}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 lab=sel}
C {lab_pin.sym} 2120 970 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1000 0 1 {name=l144 lab=vdd}
T {FO3, ratio for equal edges at dm} 2060 1050 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=Cw_a_held m=1 value=1f}
C {lab_pin.sym} 0 1170 0 0 {name=l145 lab=a_held}
C {lab_pin.sym} 0 1230 0 0 {name=l146 lab=vss}
T {wire-load estimate} -40 1250 0 0 0.15 0.15 {}
C {capa.sym} 420 1200 0 0 {name=Cw_b_early m=1 value=1f}
C {lab_pin.sym} 420 1170 0 0 {name=l147 lab=b_early}
C {lab_pin.sym} 420 1230 0 0 {name=l148 lab=vss}
T {wire-load estimate} 380 1250 0 0 0.15 0.15 {}
C {capa.sym} 840 1200 0 0 {name=Cw_b_retimed m=1 value=1f}
C {lab_pin.sym} 840 1170 0 0 {name=l149 lab=b_retimed}
C {lab_pin.sym} 840 1230 0 0 {name=l150 lab=vss}
T {wire-load estimate} 800 1250 0 0 0.15 0.15 {}
C {capa.sym} 1260 1200 0 0 {name=Cw_sel m=1 value=1f}
C {lab_pin.sym} 1260 1170 0 0 {name=l151 lab=sel}
C {lab_pin.sym} 1260 1230 0 0 {name=l152 lab=vss}
T {wire-load estimate} 1220 1250 0 0 0.15 0.15 {}
C {capa.sym} 1680 1200 0 0 {name=Cw_ck m=1 value=3f}
C {lab_pin.sym} 1680 1170 0 0 {name=l153 lab=ck}
C {lab_pin.sym} 1680 1230 0 0 {name=l154 lab=vss}
T {wire-load estimate} 1640 1250 0 0 0.15 0.15 {}
C {capa.sym} 2100 1200 0 0 {name=Cw_ckb m=1 value=3f}
C {lab_pin.sym} 2100 1170 0 0 {name=l155 lab=ckb}
C {lab_pin.sym} 2100 1230 0 0 {name=l156 lab=vss}
T {wire-load estimate} 2060 1250 0 0 0.15 0.15 {}
