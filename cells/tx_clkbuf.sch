v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ckin_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckin_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=por_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck}
C {opin.sym} -400 160 0 0 {name=p5 lab=ckb}
C {opin.sym} -400 200 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {ck follows ckin_p and ckb follows ckin_n} -400 -200 0 0 0.3 0.3 {}
T {rst_n is por_n released on the second rising ck} -400 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_p1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckin_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input, 8 fF on the 50 ohm source} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP_p1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ckin_p}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {input, 8 fF on the 50 ohm source} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN_n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ckin_n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input, 8 fF on the 50 ohm source} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP_n1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ckin_n}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {input, 8 fF on the 50 ohm source} 1220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN_p1x l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {cross-couple, 1/4 of stage} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP_p1x l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {cross-couple, 1/4 of stage} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_n1x l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=p1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {cross-couple, 1/4 of stage} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=MP_n1x l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=p1}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 440 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vdd}
T {cross-couple, 1/4 of stage} 380 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MN_p2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=ck}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 860 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vss}
T {drives about 90 fF, FO3} 800 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP_p2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=ck}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 1280 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vdd}
T {drives about 90 fF, FO3} 1220 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN_n2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=ckb}
C {lab_pin.sym} 1660 200 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1700 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vss}
T {drives about 90 fF, FO3} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MP_n2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 lab=ckb}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 2120 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vdd}
T {drives about 90 fF, FO3} 2060 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN_p2x l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=ckb}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {cross-couple, 1/4 of driver} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP_p2x l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l53 lab=ckb}
C {lab_pin.sym} 400 400 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 440 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l56 lab=vdd}
T {cross-couple, 1/4 of driver} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN_n2x l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=ck}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 860 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=vss}
T {cross-couple, 1/4 of driver} 800 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MP_n2x l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l61 lab=ck}
C {lab_pin.sym} 1240 400 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1280 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l64 lab=vdd}
T {cross-couple, 1/4 of driver} 1220 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN_por l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=por}
C {lab_pin.sym} 1660 400 0 0 {name=l66 lab=por_n}
C {lab_pin.sym} 1700 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1700 400 0 1 {name=l68 lab=vss}
T {drives four reset inputs} 1640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MP_por l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l69 lab=por}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=por_n}
C {lab_pin.sym} 2120 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=vdd}
T {drives four reset inputs} 2060 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN_f1_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=f1_m1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {first flop takes a tied 1} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MN_f1_mra l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l77 lab=f1_m2}
C {lab_pin.sym} 400 600 0 0 {name=l78 lab=f1_m1}
C {lab_pin.sym} 440 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=l80 lab=vss}
T {small, not timing critical} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MN_f1_mrb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 lab=f1_m2}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=por}
C {lab_pin.sym} 860 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 600 0 1 {name=l84 lab=vss}
T {small, not timing critical} 800 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=MP_f1_mrb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=f1_m2}
C {lab_pin.sym} 1240 600 0 0 {name=l86 lab=por}
C {lab_pin.sym} 1280 570 0 1 {name=l87 lab=f1_mr_p}
C {lab_pin.sym} 1280 600 0 1 {name=l88 lab=vdd}
T {small, not timing critical} 1220 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MP_f1_mra l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=f1_mr_p}
C {lab_pin.sym} 1660 600 0 0 {name=l90 lab=f1_m1}
C {lab_pin.sym} 1700 570 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1700 600 0 1 {name=l92 lab=vdd}
T {small, not timing critical} 1640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MN_f1_mkc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l93 lab=f1_m1}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=ck}
C {lab_pin.sym} 2120 630 0 1 {name=l95 lab=f1_mk_n}
C {lab_pin.sym} 2120 600 0 1 {name=l96 lab=vss}
T {keeper, small} 2060 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN_f1_mkd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=f1_mk_n}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=f1_m2}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {keeper, small} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MP_f1_mkc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l101 lab=f1_m1}
C {lab_pin.sym} 400 800 0 0 {name=l102 lab=ckb}
C {lab_pin.sym} 440 770 0 1 {name=l103 lab=f1_mk_p}
C {lab_pin.sym} 440 800 0 1 {name=l104 lab=vdd}
T {keeper, small} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=MP_f1_mkd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l105 lab=f1_mk_p}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=f1_m2}
C {lab_pin.sym} 860 770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 860 800 0 1 {name=l108 lab=vdd}
T {keeper, small} 800 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MN_f1_sic l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l109 lab=f1_s1}
C {lab_pin.sym} 1240 800 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1280 830 0 1 {name=l111 lab=f1_si_n}
C {lab_pin.sym} 1280 800 0 1 {name=l112 lab=vss}
T {slave input, FO3} 1220 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MN_f1_sid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l113 lab=f1_si_n}
C {lab_pin.sym} 1660 800 0 0 {name=l114 lab=f1_m2}
C {lab_pin.sym} 1700 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1700 800 0 1 {name=l116 lab=vss}
T {slave input, FO3} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MP_f1_sic l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 1 {name=l117 lab=f1_s1}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=ckb}
C {lab_pin.sym} 2120 770 0 1 {name=l119 lab=f1_si_p}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vdd}
T {slave input, FO3} 2060 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_f1_sid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=f1_si_p}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=f1_m2}
C {lab_pin.sym} 20 970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {slave input, FO3} -40 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=MN_f1_sf l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l125 lab=f1_s2}
C {lab_pin.sym} 400 1000 0 0 {name=l126 lab=f1_s1}
C {lab_pin.sym} 440 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 440 1000 0 1 {name=l128 lab=vss}
T {drives second flop} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=MP_f1_sf l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l129 lab=f1_s2}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=f1_s1}
C {lab_pin.sym} 860 970 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 860 1000 0 1 {name=l132 lab=vdd}
T {drives second flop} 800 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=MP_f1_rst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1030 0 1 {name=l133 lab=f1_s1}
C {lab_pin.sym} 1240 1000 0 0 {name=l134 lab=por_n}
C {lab_pin.sym} 1280 970 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1280 1000 0 1 {name=l136 lab=vdd}
T {direct reset of the slave} 1220 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=MN_f1_skc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l137 lab=f1_s1}
C {lab_pin.sym} 1660 1000 0 0 {name=l138 lab=ckb}
C {lab_pin.sym} 1700 1030 0 1 {name=l139 lab=f1_sk_n}
C {lab_pin.sym} 1700 1000 0 1 {name=l140 lab=vss}
T {keeper, small} 1640 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MN_f1_skd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l141 lab=f1_sk_n}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 lab=f1_s2}
C {lab_pin.sym} 2120 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l144 lab=vss}
T {keeper, small} 2060 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP_f1_skc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=f1_s1}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=ck}
C {lab_pin.sym} 20 1170 0 1 {name=l147 lab=f1_sk_p}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {keeper, small} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=MP_f1_skd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l149 lab=f1_sk_p}
C {lab_pin.sym} 400 1200 0 0 {name=l150 lab=f1_s2}
C {lab_pin.sym} 440 1170 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 440 1200 0 1 {name=l152 lab=vdd}
T {keeper, small} 380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MN_f2_inc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l153 lab=f2_m1}
C {lab_pin.sym} 820 1200 0 0 {name=l154 lab=ckb}
C {lab_pin.sym} 860 1230 0 1 {name=l155 lab=f2_in_n}
C {lab_pin.sym} 860 1200 0 1 {name=l156 lab=vss}
T {master input, FO3} 800 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1200 0 0 {name=MN_f2_ind l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l157 lab=f2_in_n}
C {lab_pin.sym} 1240 1200 0 0 {name=l158 lab=f1_s2}
C {lab_pin.sym} 1280 1230 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1280 1200 0 1 {name=l160 lab=vss}
T {master input, FO3} 1220 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=MP_f2_inc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l161 lab=f2_m1}
C {lab_pin.sym} 1660 1200 0 0 {name=l162 lab=ck}
C {lab_pin.sym} 1700 1170 0 1 {name=l163 lab=f2_in_p}
C {lab_pin.sym} 1700 1200 0 1 {name=l164 lab=vdd}
T {master input, FO3} 1640 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MP_f2_ind l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l165 lab=f2_in_p}
C {lab_pin.sym} 2080 1200 0 0 {name=l166 lab=f1_s2}
C {lab_pin.sym} 2120 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l168 lab=vdd}
T {master input, FO3} 2060 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN_f2_mra l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=f2_m2}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=f2_m1}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {small, not timing critical} -40 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=MN_f2_mrb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l173 lab=f2_m2}
C {lab_pin.sym} 400 1400 0 0 {name=l174 lab=por}
C {lab_pin.sym} 440 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 440 1400 0 1 {name=l176 lab=vss}
T {small, not timing critical} 380 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=MP_f2_mrb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 1 {name=l177 lab=f2_m2}
C {lab_pin.sym} 820 1400 0 0 {name=l178 lab=por}
C {lab_pin.sym} 860 1370 0 1 {name=l179 lab=f2_mr_p}
C {lab_pin.sym} 860 1400 0 1 {name=l180 lab=vdd}
T {small, not timing critical} 800 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MP_f2_mra l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 1 {name=l181 lab=f2_mr_p}
C {lab_pin.sym} 1240 1400 0 0 {name=l182 lab=f2_m1}
C {lab_pin.sym} 1280 1370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1280 1400 0 1 {name=l184 lab=vdd}
T {small, not timing critical} 1220 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1400 0 0 {name=MN_f2_mkc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l185 lab=f2_m1}
C {lab_pin.sym} 1660 1400 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 1700 1430 0 1 {name=l187 lab=f2_mk_n}
C {lab_pin.sym} 1700 1400 0 1 {name=l188 lab=vss}
T {keeper, small} 1640 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1400 0 0 {name=MN_f2_mkd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l189 lab=f2_mk_n}
C {lab_pin.sym} 2080 1400 0 0 {name=l190 lab=f2_m2}
C {lab_pin.sym} 2120 1430 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2120 1400 0 1 {name=l192 lab=vss}
T {keeper, small} 2060 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP_f2_mkc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l193 lab=f2_m1}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=ckb}
C {lab_pin.sym} 20 1570 0 1 {name=l195 lab=f2_mk_p}
C {lab_pin.sym} 20 1600 0 1 {name=l196 lab=vdd}
T {keeper, small} -40 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MP_f2_mkd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l197 lab=f2_mk_p}
C {lab_pin.sym} 400 1600 0 0 {name=l198 lab=f2_m2}
C {lab_pin.sym} 440 1570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 440 1600 0 1 {name=l200 lab=vdd}
T {keeper, small} 380 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1600 0 0 {name=MN_f2_sic l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l201 lab=f2_s1}
C {lab_pin.sym} 820 1600 0 0 {name=l202 lab=ck}
C {lab_pin.sym} 860 1630 0 1 {name=l203 lab=f2_si_n}
C {lab_pin.sym} 860 1600 0 1 {name=l204 lab=vss}
T {slave input, FO3} 800 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1600 0 0 {name=MN_f2_sid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l205 lab=f2_si_n}
C {lab_pin.sym} 1240 1600 0 0 {name=l206 lab=f2_m2}
C {lab_pin.sym} 1280 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l208 lab=vss}
T {slave input, FO3} 1220 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=MP_f2_sic l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l209 lab=f2_s1}
C {lab_pin.sym} 1660 1600 0 0 {name=l210 lab=ckb}
C {lab_pin.sym} 1700 1570 0 1 {name=l211 lab=f2_si_p}
C {lab_pin.sym} 1700 1600 0 1 {name=l212 lab=vdd}
T {slave input, FO3} 1640 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=MP_f2_sid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 1 {name=l213 lab=f2_si_p}
C {lab_pin.sym} 2080 1600 0 0 {name=l214 lab=f2_m2}
C {lab_pin.sym} 2120 1570 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2120 1600 0 1 {name=l216 lab=vdd}
T {slave input, FO3} 2060 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN_f2_sf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=f2_s2}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=f2_s1}
C {lab_pin.sym} 20 1830 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l220 lab=vss}
T {keeper gate, small} -40 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=MP_f2_sf l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 1 {name=l221 lab=f2_s2}
C {lab_pin.sym} 400 1800 0 0 {name=l222 lab=f2_s1}
C {lab_pin.sym} 440 1770 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 440 1800 0 1 {name=l224 lab=vdd}
T {keeper gate, small} 380 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1800 0 0 {name=MP_f2_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1830 0 1 {name=l225 lab=f2_s1}
C {lab_pin.sym} 820 1800 0 0 {name=l226 lab=por_n}
C {lab_pin.sym} 860 1770 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 860 1800 0 1 {name=l228 lab=vdd}
T {direct reset, asserts rst_n at once} 800 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1800 0 0 {name=MN_f2_skc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1770 0 1 {name=l229 lab=f2_s1}
C {lab_pin.sym} 1240 1800 0 0 {name=l230 lab=ckb}
C {lab_pin.sym} 1280 1830 0 1 {name=l231 lab=f2_sk_n}
C {lab_pin.sym} 1280 1800 0 1 {name=l232 lab=vss}
T {keeper, small} 1220 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=MN_f2_skd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l233 lab=f2_sk_n}
C {lab_pin.sym} 1660 1800 0 0 {name=l234 lab=f2_s2}
C {lab_pin.sym} 1700 1830 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1700 1800 0 1 {name=l236 lab=vss}
T {keeper, small} 1640 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MP_f2_skc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l237 lab=f2_s1}
C {lab_pin.sym} 2080 1800 0 0 {name=l238 lab=ck}
C {lab_pin.sym} 2120 1770 0 1 {name=l239 lab=f2_sk_p}
C {lab_pin.sym} 2120 1800 0 1 {name=l240 lab=vdd}
T {keeper, small} 2060 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP_f2_skd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l241 lab=f2_sk_p}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=f2_s2}
C {lab_pin.sym} 20 1970 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l244 lab=vdd}
T {keeper, small} -40 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2000 0 0 {name=MN_rst_drv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1970 0 1 {name=l245 lab=rst_n}
C {lab_pin.sym} 400 2000 0 0 {name=l246 lab=f2_s1}
C {lab_pin.sym} 440 2030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 440 2000 0 1 {name=l248 lab=vss}
T {three divider resets and route} 380 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2000 0 0 {name=MP_rst_drv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2030 0 1 {name=l249 lab=rst_n}
C {lab_pin.sym} 820 2000 0 0 {name=l250 lab=f2_s1}
C {lab_pin.sym} 860 1970 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 860 2000 0 1 {name=l252 lab=vdd}
T {three divider resets and route} 800 2050 0 0 0.15 0.15 {}
C {capa.sym} 1260 2000 0 0 {name=Cw_p1 m=1 value=2f}
C {lab_pin.sym} 1260 1970 0 0 {name=l253 lab=p1}
C {lab_pin.sym} 1260 2030 0 0 {name=l254 lab=vss}
T {wire-load estimate} 1220 2050 0 0 0.15 0.15 {}
C {capa.sym} 1680 2000 0 0 {name=Cw_n1 m=1 value=2f}
C {lab_pin.sym} 1680 1970 0 0 {name=l255 lab=n1}
C {lab_pin.sym} 1680 2030 0 0 {name=l256 lab=vss}
T {wire-load estimate} 1640 2050 0 0 0.15 0.15 {}
C {capa.sym} 2100 2000 0 0 {name=Cw_ck m=1 value=5f}
C {lab_pin.sym} 2100 1970 0 0 {name=l257 lab=ck}
C {lab_pin.sym} 2100 2030 0 0 {name=l258 lab=vss}
T {wire-load estimate} 2060 2050 0 0 0.15 0.15 {}
C {capa.sym} 0 2200 0 0 {name=Cw_ckb m=1 value=5f}
C {lab_pin.sym} 0 2170 0 0 {name=l259 lab=ckb}
C {lab_pin.sym} 0 2230 0 0 {name=l260 lab=vss}
T {wire-load estimate} -40 2250 0 0 0.15 0.15 {}
C {capa.sym} 420 2200 0 0 {name=Cw_f1_m1 m=1 value=1f}
C {lab_pin.sym} 420 2170 0 0 {name=l261 lab=f1_m1}
C {lab_pin.sym} 420 2230 0 0 {name=l262 lab=vss}
T {wire-load estimate} 380 2250 0 0 0.15 0.15 {}
C {capa.sym} 840 2200 0 0 {name=Cw_f1_m2 m=1 value=1f}
C {lab_pin.sym} 840 2170 0 0 {name=l263 lab=f1_m2}
C {lab_pin.sym} 840 2230 0 0 {name=l264 lab=vss}
T {wire-load estimate} 800 2250 0 0 0.15 0.15 {}
C {capa.sym} 1260 2200 0 0 {name=Cw_f1_s1 m=1 value=1f}
C {lab_pin.sym} 1260 2170 0 0 {name=l265 lab=f1_s1}
C {lab_pin.sym} 1260 2230 0 0 {name=l266 lab=vss}
T {wire-load estimate} 1220 2250 0 0 0.15 0.15 {}
C {capa.sym} 1680 2200 0 0 {name=Cw_f1_s2 m=1 value=1f}
C {lab_pin.sym} 1680 2170 0 0 {name=l267 lab=f1_s2}
C {lab_pin.sym} 1680 2230 0 0 {name=l268 lab=vss}
T {wire-load estimate} 1640 2250 0 0 0.15 0.15 {}
C {capa.sym} 2100 2200 0 0 {name=Cw_f2_m1 m=1 value=1f}
C {lab_pin.sym} 2100 2170 0 0 {name=l269 lab=f2_m1}
C {lab_pin.sym} 2100 2230 0 0 {name=l270 lab=vss}
T {wire-load estimate} 2060 2250 0 0 0.15 0.15 {}
C {capa.sym} 0 2400 0 0 {name=Cw_f2_m2 m=1 value=1f}
C {lab_pin.sym} 0 2370 0 0 {name=l271 lab=f2_m2}
C {lab_pin.sym} 0 2430 0 0 {name=l272 lab=vss}
T {wire-load estimate} -40 2450 0 0 0.15 0.15 {}
C {capa.sym} 420 2400 0 0 {name=Cw_f2_s1 m=1 value=1f}
C {lab_pin.sym} 420 2370 0 0 {name=l273 lab=f2_s1}
C {lab_pin.sym} 420 2430 0 0 {name=l274 lab=vss}
T {wire-load estimate} 380 2450 0 0 0.15 0.15 {}
C {capa.sym} 840 2400 0 0 {name=Cw_rst_n m=1 value=3f}
C {lab_pin.sym} 840 2370 0 0 {name=l275 lab=rst_n}
C {lab_pin.sym} 840 2430 0 0 {name=l276 lab=vss}
T {wire-load estimate} 800 2450 0 0 0.15 0.15 {}
