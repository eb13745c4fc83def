v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ckb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst_n}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {opin.sym} -400 160 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {q toggles on rising ck, rst_n low holds q=0 at once} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_rst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=rst}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reset only, small} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP_rst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=rst}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {reset only, small} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN_m_inc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=m1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=m_in_n}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {master input, FO3} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN_m_ind l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=m_in_n}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=s2x}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {master input, FO3} 1220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP_m_inc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=m1}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=m_in_p}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {master input, FO3} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP_m_ind l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=m_in_p}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=s2x}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {master input, FO3} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN_m_rsta l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=m2}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {drives both slave inputs} -40 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MN_m_rstb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l29 lab=m2}
C {lab_pin.sym} 400 200 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 440 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 440 200 0 1 {name=l32 lab=vss}
T {drives both slave inputs} 380 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MP_m_rstb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=m2}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 860 170 0 1 {name=l35 lab=m_rst_p}
C {lab_pin.sym} 860 200 0 1 {name=l36 lab=vdd}
T {drives both slave inputs} 800 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MP_m_rsta l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=m_rst_p}
C {lab_pin.sym} 1240 200 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 1280 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 200 0 1 {name=l40 lab=vdd}
T {drives both slave inputs} 1220 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MN_m_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=m1}
C {lab_pin.sym} 1660 200 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1700 230 0 1 {name=l43 lab=m_keep_n}
C {lab_pin.sym} 1700 200 0 1 {name=l44 lab=vss}
T {keeper, small} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN_m_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=m_keep_n}
C {lab_pin.sym} 2080 200 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 2120 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l48 lab=vss}
T {keeper, small} 2060 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP_m_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=m1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 20 370 0 1 {name=l51 lab=m_keep_p}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {keeper, small} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MP_m_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l53 lab=m_keep_p}
C {lab_pin.sym} 400 400 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 440 370 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 400 0 1 {name=l56 lab=vdd}
T {keeper, small} 380 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN_m_inv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l57 lab=m2b}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=m2}
C {lab_pin.sym} 860 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l60 lab=vss}
T {drives one slave input} 800 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MP_m_inv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l61 lab=m2b}
C {lab_pin.sym} 1240 400 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 1280 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l64 lab=vdd}
T {drives one slave input} 1220 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MN_s_inc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 1660 400 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1700 430 0 1 {name=l67 lab=s_in_n}
C {lab_pin.sym} 1700 400 0 1 {name=l68 lab=vss}
T {slave input, drives q driver} 1640 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MN_s_ind l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l69 lab=s_in_n}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=m2}
C {lab_pin.sym} 2120 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=vss}
T {slave input, drives q driver} 2060 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP_s_inc l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=s_in_p}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
T {slave input, drives q driver} -40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MP_s_ind l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=s_in_p}
C {lab_pin.sym} 400 600 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 440 570 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 600 0 1 {name=l80 lab=vdd}
T {slave input, drives q driver} 380 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MN_s_inxc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 lab=s1x}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 860 630 0 1 {name=l83 lab=s_inx_n}
C {lab_pin.sym} 860 600 0 1 {name=l84 lab=vss}
T {slave input, drives qb driver} 800 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MN_s_inxd l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l85 lab=s_inx_n}
C {lab_pin.sym} 1240 600 0 0 {name=l86 lab=m2b}
C {lab_pin.sym} 1280 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1280 600 0 1 {name=l88 lab=vss}
T {slave input, drives qb driver} 1220 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MP_s_inxc l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=s1x}
C {lab_pin.sym} 1660 600 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1700 570 0 1 {name=l91 lab=s_inx_p}
C {lab_pin.sym} 1700 600 0 1 {name=l92 lab=vdd}
T {slave input, drives qb driver} 1640 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MP_s_inxd l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=s_inx_p}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=m2b}
C {lab_pin.sym} 2120 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 600 0 1 {name=l96 lab=vdd}
T {slave input, drives qb driver} 2060 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN_s_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=s2}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=s1}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {keeper gate, small} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MP_s_fb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l101 lab=s2}
C {lab_pin.sym} 400 800 0 0 {name=l102 lab=s1}
C {lab_pin.sym} 440 770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 440 800 0 1 {name=l104 lab=vdd}
T {keeper gate, small} 380 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MN_s_fbx l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l105 lab=s2x}
C {lab_pin.sym} 820 800 0 0 {name=l106 lab=s1x}
C {lab_pin.sym} 860 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l108 lab=vss}
T {keeper gate and master input} 800 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=MP_s_fbx l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 1 {name=l109 lab=s2x}
C {lab_pin.sym} 1240 800 0 0 {name=l110 lab=s1x}
C {lab_pin.sym} 1280 770 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1280 800 0 1 {name=l112 lab=vdd}
T {keeper gate and master input} 1220 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MN_s_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 1660 800 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 1700 830 0 1 {name=l115 lab=s_keep_n}
C {lab_pin.sym} 1700 800 0 1 {name=l116 lab=vss}
T {keeper, small} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MN_s_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l117 lab=s_keep_n}
C {lab_pin.sym} 2080 800 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 2120 830 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l120 lab=vss}
T {keeper, small} 2060 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP_s_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=s1}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 20 970 0 1 {name=l123 lab=s_keep_p}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vdd}
T {keeper, small} -40 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=MP_s_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l125 lab=s_keep_p}
C {lab_pin.sym} 400 1000 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 440 970 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 440 1000 0 1 {name=l128 lab=vdd}
T {keeper, small} 380 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MN_s_keepxc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l129 lab=s1x}
C {lab_pin.sym} 820 1000 0 0 {name=l130 lab=ckb}
C {lab_pin.sym} 860 1030 0 1 {name=l131 lab=s_keepx_n}
C {lab_pin.sym} 860 1000 0 1 {name=l132 lab=vss}
T {keeper, small} 800 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=MN_s_keepxd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l133 lab=s_keepx_n}
C {lab_pin.sym} 1240 1000 0 0 {name=l134 lab=s2x}
C {lab_pin.sym} 1280 1030 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1280 1000 0 1 {name=l136 lab=vss}
T {keeper, small} 1220 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=MP_s_keepxc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l137 lab=s1x}
C {lab_pin.sym} 1660 1000 0 0 {name=l138 lab=ck}
C {lab_pin.sym} 1700 970 0 1 {name=l139 lab=s_keepx_p}
C {lab_pin.sym} 1700 1000 0 1 {name=l140 lab=vdd}
T {keeper, small} 1640 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MP_s_keepxd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 1 {name=l141 lab=s_keepx_p}
C {lab_pin.sym} 2080 1000 0 0 {name=l142 lab=s2x}
C {lab_pin.sym} 2120 970 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1000 0 1 {name=l144 lab=vdd}
T {keeper, small} 2060 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP_s_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=rst_n}
C {lab_pin.sym} 20 1170 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vdd}
T {sets s1 in about 50 ps} -40 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=MN_s_rstx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l149 lab=s1x}
C {lab_pin.sym} 400 1200 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 440 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 440 1200 0 1 {name=l152 lab=vss}
T {clears s1x in about 50 ps} 380 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MN_q_drv l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l153 lab=q}
C {lab_pin.sym} 820 1200 0 0 {name=l154 lab=s1}
C {lab_pin.sym} 860 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 860 1200 0 1 {name=l156 lab=vss}
T {drives clock net, FO2} 800 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=MP_q_drv l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 1 {name=l157 lab=q}
C {lab_pin.sym} 1240 1200 0 0 {name=l158 lab=s1}
C {lab_pin.sym} 1280 1170 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1280 1200 0 1 {name=l160 lab=vdd}
T {drives clock net, FO2} 1220 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MN_qb_drv l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l161 lab=qb}
C {lab_pin.sym} 1660 1200 0 0 {name=l162 lab=s1x}
C {lab_pin.sym} 1700 1230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l164 lab=vss}
T {drives clock net, FO2} 1640 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MP_qb_drv l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l165 lab=qb}
C {lab_pin.sym} 2080 1200 0 0 {name=l166 lab=s1x}
C {lab_pin.sym} 2120 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l168 lab=vdd}
T {drives clock net, FO2} 2060 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN_q_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=qb}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=q}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {keeps q and qb aligned} -40 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=MP_q_hold l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 1 {name=l173 lab=qb}
C {lab_pin.sym} 400 1400 0 0 {name=l174 lab=q}
C {lab_pin.sym} 440 1370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 440 1400 0 1 {name=l176 lab=vdd}
T {keeps q and qb aligned} 380 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1400 0 0 {name=MN_qb_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l177 lab=q}
C {lab_pin.sym} 820 1400 0 0 {name=l178 lab=qb}
C {lab_pin.sym} 860 1430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 860 1400 0 1 {name=l180 lab=vss}
T {keeps q and qb aligned} 800 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=MP_qb_hold l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1430 0 1 {name=l181 lab=q}
C {lab_pin.sym} 1240 1400 0 0 {name=l182 lab=qb}
C {lab_pin.sym} 1280 1370 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1280 1400 0 1 {name=l184 lab=vdd}
T {keeps q and qb aligned} 1220 1450 0 0 0.15 0.15 {}
C {capa.sym} 1680 1400 0 0 {name=Cw_m1 m=1 value=1f}
C {lab_pin.sym} 1680 1370 0 0 {name=l185 lab=m1}
C {lab_pin.sym} 1680 1430 0 0 {name=l186 lab=vss}
T {wire-load estimate} 1640 1450 0 0 0.15 0.15 {}
C {capa.sym} 2100 1400 0 0 {name=Cw_m2 m=1 value=1f}
C {lab_pin.sym} 2100 1370 0 0 {name=l187 lab=m2}
C {lab_pin.sym} 2100 1430 0 0 {name=l188 lab=vss}
T {wire-load estimate} 2060 1450 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=Cw_m2b m=1 value=1f}
C {lab_pin.sym} 0 1570 0 0 {name=l189 lab=m2b}
C {lab_pin.sym} 0 1630 0 0 {name=l190 lab=vss}
T {wire-load estimate} -40 1650 0 0 0.15 0.15 {}
C {capa.sym} 420 1600 0 0 {name=Cw_s1 m=1 value=1.5f}
C {lab_pin.sym} 420 1570 0 0 {name=l191 lab=s1}
C {lab_pin.sym} 420 1630 0 0 {name=l192 lab=vss}
T {wire-load estimate} 380 1650 0 0 0.15 0.15 {}
C {capa.sym} 840 1600 0 0 {name=Cw_s1x m=1 value=1.5f}
C {lab_pin.sym} 840 1570 0 0 {name=l193 lab=s1x}
C {lab_pin.sym} 840 1630 0 0 {name=l194 lab=vss}
T {wire-load estimate} 800 1650 0 0 0.15 0.15 {}
C {capa.sym} 1260 1600 0 0 {name=Cw_s2x m=1 value=1f}
C {lab_pin.sym} 1260 1570 0 0 {name=l195 lab=s2x}
C {lab_pin.sym} 1260 1630 0 0 {name=l196 lab=vss}
T {wire-load estimate} 1220 1650 0 0 0.15 0.15 {}
C {capa.sym} 1680 1600 0 0 {name=Cw_q m=1 value=3f}
C {lab_pin.sym} 1680 1570 0 0 {name=l197 lab=q}
C {lab_pin.sym} 1680 1630 0 0 {name=l198 lab=vss}
T {wire-load estimate} 1640 1650 0 0 0.15 0.15 {}
C {capa.sym} 2100 1600 0 0 {name=Cw_qb m=1 value=3f}
C {lab_pin.sym} 2100 1570 0 0 {name=l199 lab=qb}
C {lab_pin.sym} 2100 1630 0 0 {name=l200 lab=vss}
T {wire-load estimate} 2060 1650 0 0 0.15 0.15 {}
C {capa.sym} 0 1800 0 0 {name=Cw_ck m=1 value=2f}
C {lab_pin.sym} 0 1770 0 0 {name=l201 lab=ck}
C {lab_pin.sym} 0 1830 0 0 {name=l202 lab=vss}
T {wire-load estimate} -40 1850 0 0 0.15 0.15 {}
C {capa.sym} 420 1800 0 0 {name=Cw_ckb m=1 value=2f}
C {lab_pin.sym} 420 1770 0 0 {name=l203 lab=ckb}
C {lab_pin.sym} 420 1830 0 0 {name=l204 lab=vss}
T {wire-load estimate} 380 1850 0 0 0.15 0.15 {}
