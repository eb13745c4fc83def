v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ck follows ckin_p and ckb follows ckin_n} -520 -440 0 0 0.3 0.3 {}
T {rst_n is por_n released on the second rising ck} -520 -400 0 0 0.3 0.3 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=ckin_p}
C {ipin.sym} -120 400 0 0 {name=p2 lab=ckin_n}
C {ipin.sym} -520 1000 0 0 {name=p3 lab=por_n}
C {opin.sym} 1200 0 0 0 {name=p4 lab=ck}
C {opin.sym} 1200 400 0 0 {name=p5 lab=ckb}
C {opin.sym} 1760 1600 0 0 {name=p6 lab=rst_n}
C {iopin.sym} -520 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -520 -260 0 0 {name=p8 lab=vss}
N -120 0 -20 0 {lab=ckin_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_p1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_p1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 -60 -20 60 {lab=ckin_p}
N 20 -30 20 30 {lab=p1}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -90 {lab=vdd}
N 40 -90 20 -90 {lab=vdd}
C {lab_pin.sym} 40 -90 0 1 {name=l1 lab=vdd}
N 20 60 40 60 {lab=vss}
N 40 60 40 90 {lab=vss}
N 40 90 20 90 {lab=vss}
C {lab_pin.sym} 40 90 0 1 {name=l2 lab=vss}
T {input stage, about 30 fF on the 50 ohm} -60 -165 0 0 0.15 0.15 {}
T {source, FO4 into the driver} -60 -150 0 0 0.15 0.15 {}
N 20 0 620 0 {lab=p1}
N -120 400 -20 400 {lab=ckin_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MP_n1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MN_n1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 340 -20 460 {lab=ckin_n}
N 20 370 20 430 {lab=n1}
N 20 340 40 340 {lab=vdd}
N 40 340 40 310 {lab=vdd}
N 40 310 20 310 {lab=vdd}
C {lab_pin.sym} 40 310 0 1 {name=l3 lab=vdd}
N 20 460 40 460 {lab=vss}
N 40 460 40 490 {lab=vss}
N 40 490 20 490 {lab=vss}
C {lab_pin.sym} 40 490 0 1 {name=l4 lab=vss}
T {the same as the ckin_p input} -60 510 0 0 0.15 0.15 {}
N 20 400 620 400 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=MP_p1x l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MN_p1x l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 140 180 260 {lab=p1}
N 220 170 220 230 {lab=n1}
N 220 140 240 140 {lab=vdd}
N 240 140 240 110 {lab=vdd}
N 240 110 220 110 {lab=vdd}
C {lab_pin.sym} 240 110 0 1 {name=l5 lab=vdd}
N 220 260 240 260 {lab=vss}
N 240 260 240 290 {lab=vss}
N 240 290 220 290 {lab=vss}
C {lab_pin.sym} 240 290 0 1 {name=l6 lab=vss}
N 140 0 140 200 {lab=p1}
N 140 200 180 200 {lab=p1}
N 220 200 260 200 {lab=n1}
N 260 200 260 400 {lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MP_n1x l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MN_n1x l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 140 380 260 {lab=n1}
N 420 170 420 230 {lab=p1}
N 420 140 440 140 {lab=vdd}
N 440 140 440 110 {lab=vdd}
N 440 110 420 110 {lab=vdd}
C {lab_pin.sym} 440 110 0 1 {name=l7 lab=vdd}
N 420 260 440 260 {lab=vss}
N 440 260 440 290 {lab=vss}
N 440 290 420 290 {lab=vss}
C {lab_pin.sym} 440 290 0 1 {name=l8 lab=vss}
N 340 400 340 200 {lab=n1}
N 340 200 380 200 {lab=n1}
N 420 200 460 200 {lab=p1}
N 460 200 460 0 {lab=p1}
T {p1x and n1x, cross-coupled at a quarter of the input stage,} 160 560 0 0 0.15 0.15 {}
T {hold p1 and n1 in antiphase} 160 575 0 0 0.15 0.15 {}
C {capa.sym} 540 60 0 0 {name=Cw_p1 m=1 value=2f}
N 540 0 540 30 {lab=p1}
C {lab_pin.sym} 540 90 0 1 {name=l9 lab=vss}
T {wire-load} 500 110 0 0 0.15 0.15 {}
T {estimate} 500 125 0 0 0.15 0.15 {}
C {capa.sym} 540 460 0 0 {name=Cw_n1 m=1 value=2f}
N 540 400 540 430 {lab=n1}
C {lab_pin.sym} 540 490 0 1 {name=l10 lab=vss}
T {wire-load} 500 510 0 0 0.15 0.15 {}
T {estimate} 500 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MP_p2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MN_p2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -60 620 60 {lab=p1}
N 660 -30 660 30 {lab=ck}
N 660 -60 680 -60 {lab=vdd}
N 680 -60 680 -90 {lab=vdd}
N 680 -90 660 -90 {lab=vdd}
C {lab_pin.sym} 680 -90 0 1 {name=l11 lab=vdd}
N 660 60 680 60 {lab=vss}
N 680 60 680 90 {lab=vss}
N 680 90 660 90 {lab=vss}
C {lab_pin.sym} 680 90 0 1 {name=l12 lab=vss}
T {about 320 fF of clock net at FO3: fifteen} 580 -195 0 0 0.15 0.15 {}
T {multiplexers, tx_div2 and route,} 580 -180 0 0 0.15 0.15 {}
T {for a 20-80% edge under 70 ps at slow} 580 -165 0 0 0.15 0.15 {}
N 660 0 1200 0 {lab=ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 340 0 0 {name=MP_n2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 460 0 0 {name=MN_n2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 340 620 460 {lab=n1}
N 660 370 660 430 {lab=ckb}
N 660 340 680 340 {lab=vdd}
N 680 340 680 310 {lab=vdd}
N 680 310 660 310 {lab=vdd}
C {lab_pin.sym} 680 310 0 1 {name=l13 lab=vdd}
N 660 460 680 460 {lab=vss}
N 680 460 680 490 {lab=vss}
N 680 490 660 490 {lab=vss}
C {lab_pin.sym} 680 490 0 1 {name=l14 lab=vss}
T {the same load on ckb} 580 510 0 0 0.15 0.15 {}
N 660 400 1200 400 {lab=ckb}
C {capa.sym} 740 60 0 0 {name=Cw_ck m=1 value=5f}
N 740 0 740 30 {lab=ck}
C {lab_pin.sym} 740 90 0 1 {name=l15 lab=vss}
T {wire-load} 700 110 0 0 0.15 0.15 {}
T {estimate} 700 125 0 0 0.15 0.15 {}
C {capa.sym} 740 460 0 0 {name=Cw_ckb m=1 value=5f}
N 740 400 740 430 {lab=ckb}
C {lab_pin.sym} 740 490 0 1 {name=l16 lab=vss}
T {wire-load} 700 510 0 0 0.15 0.15 {}
T {estimate} 700 525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 140 0 0 {name=MP_p2x l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN_p2x l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 140 820 260 {lab=ck}
N 860 170 860 230 {lab=ckb}
N 860 140 880 140 {lab=vdd}
N 880 140 880 110 {lab=vdd}
N 880 110 860 110 {lab=vdd}
C {lab_pin.sym} 880 110 0 1 {name=l17 lab=vdd}
N 860 260 880 260 {lab=vss}
N 880 260 880 290 {lab=vss}
N 880 290 860 290 {lab=vss}
C {lab_pin.sym} 880 290 0 1 {name=l18 lab=vss}
N 780 0 780 200 {lab=ck}
N 780 200 820 200 {lab=ck}
N 860 200 900 200 {lab=ckb}
N 900 200 900 400 {lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 140 0 0 {name=MP_n2x l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MN_n2x l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 140 1020 260 {lab=ckb}
N 1060 170 1060 230 {lab=ck}
N 1060 140 1080 140 {lab=vdd}
N 1080 140 1080 110 {lab=vdd}
N 1080 110 1060 110 {lab=vdd}
C {lab_pin.sym} 1080 110 0 1 {name=l19 lab=vdd}
N 1060 260 1080 260 {lab=vss}
N 1080 260 1080 290 {lab=vss}
N 1080 290 1060 290 {lab=vss}
C {lab_pin.sym} 1080 290 0 1 {name=l20 lab=vss}
N 980 400 980 200 {lab=ckb}
N 980 200 1020 200 {lab=ckb}
N 1060 200 1120 200 {lab=ck}
N 1120 200 1120 0 {lab=ck}
T {p2x and n2x, cross-coupled at a quarter} 800 560 0 0 0.15 0.15 {}
T {of the driver, line up the ck and ckb edges} 800 575 0 0 0.15 0.15 {}
N -520 1000 -420 1000 {lab=por_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 940 0 0 {name=MP_por l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1060 0 0 {name=MN_por l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -420 940 -420 1060 {lab=por_n}
N -380 970 -380 1030 {lab=por}
N -380 940 -360 940 {lab=vdd}
N -360 940 -360 910 {lab=vdd}
N -360 910 -380 910 {lab=vdd}
C {lab_pin.sym} -360 910 0 1 {name=l21 lab=vdd}
N -380 1060 -360 1060 {lab=vss}
N -360 1060 -360 1090 {lab=vss}
N -360 1090 -380 1090 {lab=vss}
C {lab_pin.sym} -360 1090 0 1 {name=l22 lab=vss}
N -380 1000 -280 1000 {lab=por}
C {lab_pin.sym} -280 1000 0 1 {name=l23 lab=por}
T {drives the four reset gates} -460 850 0 0 0.15 0.15 {}
T {of the two flops} -460 865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MN_f1_in l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1030 20 1000 {lab=f1_m1}
N 20 1060 40 1060 {lab=vss}
N 40 1060 40 1090 {lab=vss}
N 40 1090 20 1090 {lab=vss}
C {lab_pin.sym} 40 1090 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -20 1060 0 0 {name=l25 lab=ckb}
T {the first flop takes a tied 1,} -80 880 0 0 0.15 0.15 {}
T {so its input is one NMOS} -80 895 0 0 0.15 0.15 {}
N 20 1000 120 1000 {lab=f1_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MP_f1_mra l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=MP_f1_mrb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=MN_f1_mra l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1060 0 0 {name=MN_f1_mrb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 890 220 910 {lab=f1_mr_p}
N 220 970 220 1030 {lab=f1_m2}
N 220 1000 360 1000 {lab=f1_m2}
N 360 1030 360 1000 {lab=f1_m2}
N 220 860 240 860 {lab=vdd}
N 220 940 240 940 {lab=vdd}
N 240 940 240 830 {lab=vdd}
N 240 830 220 830 {lab=vdd}
C {lab_pin.sym} 240 830 0 1 {name=l26 lab=vdd}
N 220 1060 240 1060 {lab=vss}
N 240 1060 240 1090 {lab=vss}
N 240 1090 220 1090 {lab=vss}
C {lab_pin.sym} 240 1090 0 1 {name=l27 lab=vss}
N 360 1060 380 1060 {lab=vss}
N 380 1060 380 1090 {lab=vss}
N 380 1090 360 1090 {lab=vss}
C {lab_pin.sym} 380 1090 0 1 {name=l28 lab=vss}
N 180 860 120 860 {lab=f1_m1}
N 120 860 120 1060 {lab=f1_m1}
N 120 1060 180 1060 {lab=f1_m1}
C {lab_pin.sym} 180 940 0 0 {name=l29 lab=por}
C {lab_pin.sym} 320 1060 0 0 {name=l30 lab=por}
T {reset NOR, small because} 120 760 0 0 0.15 0.15 {}
T {it is not timing critical} 120 775 0 0 0.15 0.15 {}
N 360 1000 520 1000 {lab=f1_m2}
C {lab_pin.sym} 480 1000 0 1 {name=l31 lab=f1_m2}
C {capa.sym} 440 1060 0 0 {name=Cw_f1_m2 m=1 value=1f}
N 440 1000 440 1030 {lab=f1_m2}
C {lab_pin.sym} 440 1090 0 1 {name=l32 lab=vss}
T {wire-load} 420 1110 0 0 0.15 0.15 {}
T {estimate} 420 1125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 860 0 0 {name=MP_f1_mkd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 940 0 0 {name=MP_f1_mkc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=MN_f1_mkc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1140 0 0 {name=MN_f1_mkd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 890 620 910 {lab=f1_mk_p}
N 620 1090 620 1110 {lab=f1_mk_n}
N 620 970 620 1030 {lab=f1_m1}
N 620 860 640 860 {lab=vdd}
N 620 940 640 940 {lab=vdd}
N 640 940 640 830 {lab=vdd}
N 640 830 620 830 {lab=vdd}
C {lab_pin.sym} 640 830 0 1 {name=l33 lab=vdd}
N 620 1060 640 1060 {lab=vss}
N 620 1140 640 1140 {lab=vss}
N 640 1060 640 1170 {lab=vss}
N 640 1170 620 1170 {lab=vss}
C {lab_pin.sym} 640 1170 0 1 {name=l34 lab=vss}
N 580 860 520 860 {lab=f1_m2}
N 520 860 520 1140 {lab=f1_m2}
N 520 1140 580 1140 {lab=f1_m2}
C {lab_pin.sym} 580 940 0 0 {name=l35 lab=ckb}
C {lab_pin.sym} 580 1060 0 0 {name=l36 lab=ck}
T {keeper, minimum size} 520 760 0 0 0.15 0.15 {}
N 620 1000 700 1000 {lab=f1_m1}
N 700 1000 700 1230 {lab=f1_m1}
N 700 1230 90 1230 {lab=f1_m1}
N 90 1230 90 1000 {lab=f1_m1}
N 200 1230 200 1260 {lab=f1_m1}
C {capa.sym} 200 1290 0 0 {name=Cw_f1_m1 m=1 value=1f}
C {lab_pin.sym} 200 1320 0 1 {name=l37 lab=vss}
T {wire-load estimate} 210 1275 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1000 0 0 {name=l38 lab=f1_m2}
N 760 1000 820 1000 {lab=f1_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 860 0 0 {name=MP_f1_sid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 940 0 0 {name=MP_f1_sic l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1060 0 0 {name=MN_f1_sic l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=MN_f1_sid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 890 920 910 {lab=f1_si_p}
N 920 1090 920 1110 {lab=f1_si_n}
N 920 970 920 1030 {lab=f1_s1}
N 920 860 940 860 {lab=vdd}
N 920 940 940 940 {lab=vdd}
N 940 940 940 830 {lab=vdd}
N 940 830 920 830 {lab=vdd}
C {lab_pin.sym} 940 830 0 1 {name=l39 lab=vdd}
N 920 1060 940 1060 {lab=vss}
N 920 1140 940 1140 {lab=vss}
N 940 1060 940 1170 {lab=vss}
N 940 1170 920 1170 {lab=vss}
C {lab_pin.sym} 940 1170 0 1 {name=l40 lab=vss}
N 880 860 820 860 {lab=f1_m2}
N 820 860 820 1140 {lab=f1_m2}
N 820 1140 880 1140 {lab=f1_m2}
C {lab_pin.sym} 880 940 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 880 1060 0 0 {name=l42 lab=ck}
T {slave input, FO3} 820 760 0 0 0.15 0.15 {}
N 920 1000 1080 1000 {lab=f1_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 880 0 0 {name=MP_f1_rst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 910 1040 1000 {lab=f1_s1}
N 1040 880 1060 880 {lab=vdd}
N 1060 880 1060 850 {lab=vdd}
N 1060 850 1040 850 {lab=vdd}
C {lab_pin.sym} 1060 850 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1000 880 0 0 {name=l44 lab=por_n}
T {sets the slave at once} 1000 795 0 0 0.15 0.15 {}
T {while por_n is low} 1000 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 940 0 0 {name=MP_f1_sf l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1060 0 0 {name=MN_f1_sf l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 940 1080 1060 {lab=f1_s1}
N 1120 970 1120 1030 {lab=f1_s2}
N 1120 940 1140 940 {lab=vdd}
N 1140 940 1140 910 {lab=vdd}
N 1140 910 1120 910 {lab=vdd}
C {lab_pin.sym} 1140 910 0 1 {name=l45 lab=vdd}
N 1120 1060 1140 1060 {lab=vss}
N 1140 1060 1140 1090 {lab=vss}
N 1140 1090 1120 1090 {lab=vss}
C {lab_pin.sym} 1140 1090 0 1 {name=l46 lab=vss}
T {drives the second flop} 1100 1110 0 0 0.15 0.15 {}
N 1120 1000 1280 1000 {lab=f1_s2}
C {lab_pin.sym} 1240 1000 0 1 {name=l47 lab=f1_s2}
C {capa.sym} 1200 1060 0 0 {name=Cw_f1_s2 m=1 value=1f}
N 1200 1000 1200 1030 {lab=f1_s2}
C {lab_pin.sym} 1200 1090 0 1 {name=l48 lab=vss}
T {wire-load} 1180 1130 0 0 0.15 0.15 {}
T {estimate} 1180 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 860 0 0 {name=MP_f1_skd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 940 0 0 {name=MP_f1_skc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1060 0 0 {name=MN_f1_skc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1140 0 0 {name=MN_f1_skd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 890 1380 910 {lab=f1_sk_p}
N 1380 1090 1380 1110 {lab=f1_sk_n}
N 1380 970 1380 1030 {lab=f1_s1}
N 1380 860 1400 860 {lab=vdd}
N 1380 940 1400 940 {lab=vdd}
N 1400 940 1400 830 {lab=vdd}
N 1400 830 1380 830 {lab=vdd}
C {lab_pin.sym} 1400 830 0 1 {name=l49 lab=vdd}
N 1380 1060 1400 1060 {lab=vss}
N 1380 1140 1400 1140 {lab=vss}
N 1400 1060 1400 1170 {lab=vss}
N 1400 1170 1380 1170 {lab=vss}
C {lab_pin.sym} 1400 1170 0 1 {name=l50 lab=vss}
N 1340 860 1280 860 {lab=f1_s2}
N 1280 860 1280 1140 {lab=f1_s2}
N 1280 1140 1340 1140 {lab=f1_s2}
C {lab_pin.sym} 1340 940 0 0 {name=l51 lab=ck}
C {lab_pin.sym} 1340 1060 0 0 {name=l52 lab=ckb}
T {keeper, weak so that} 1280 760 0 0 0.15 0.15 {}
T {the input stack wins} 1280 775 0 0 0.15 0.15 {}
N 1380 1000 1460 1000 {lab=f1_s1}
N 1460 1000 1460 1230 {lab=f1_s1}
N 1460 1230 1000 1230 {lab=f1_s1}
N 1000 1230 1000 1000 {lab=f1_s1}
N 1140 1230 1140 1260 {lab=f1_s1}
C {capa.sym} 1140 1290 0 0 {name=Cw_f1_s1 m=1 value=1f}
C {lab_pin.sym} 1140 1320 0 1 {name=l53 lab=vss}
T {wire-load estimate} 1150 1275 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 1600 0 0 {name=l54 lab=f1_s2}
N -140 1600 -80 1600 {lab=f1_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=MP_f2_ind l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MP_f2_inc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1660 0 0 {name=MN_f2_inc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MN_f2_ind l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1490 20 1510 {lab=f2_in_p}
N 20 1690 20 1710 {lab=f2_in_n}
N 20 1570 20 1630 {lab=f2_m1}
N 20 1460 40 1460 {lab=vdd}
N 20 1540 40 1540 {lab=vdd}
N 40 1540 40 1430 {lab=vdd}
N 40 1430 20 1430 {lab=vdd}
C {lab_pin.sym} 40 1430 0 1 {name=l55 lab=vdd}
N 20 1660 40 1660 {lab=vss}
N 20 1740 40 1740 {lab=vss}
N 40 1660 40 1770 {lab=vss}
N 40 1770 20 1770 {lab=vss}
C {lab_pin.sym} 40 1770 0 1 {name=l56 lab=vss}
N -20 1460 -80 1460 {lab=f1_s2}
N -80 1460 -80 1740 {lab=f1_s2}
N -80 1740 -20 1740 {lab=f1_s2}
C {lab_pin.sym} -20 1540 0 0 {name=l57 lab=ck}
C {lab_pin.sym} -20 1660 0 0 {name=l58 lab=ckb}
T {master input, FO3} -80 1360 0 0 0.15 0.15 {}
N 20 1600 120 1600 {lab=f2_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1460 0 0 {name=MP_f2_mra l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1540 0 0 {name=MP_f2_mrb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1660 0 0 {name=MN_f2_mra l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1660 0 0 {name=MN_f2_mrb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 1490 220 1510 {lab=f2_mr_p}
N 220 1570 220 1630 {lab=f2_m2}
N 220 1600 360 1600 {lab=f2_m2}
N 360 1630 360 1600 {lab=f2_m2}
N 220 1460 240 1460 {lab=vdd}
N 220 1540 240 1540 {lab=vdd}
N 240 1540 240 1430 {lab=vdd}
N 240 1430 220 1430 {lab=vdd}
C {lab_pin.sym} 240 1430 0 1 {name=l59 lab=vdd}
N 220 1660 240 1660 {lab=vss}
N 240 1660 240 1690 {lab=vss}
N 240 1690 220 1690 {lab=vss}
C {lab_pin.sym} 240 1690 0 1 {name=l60 lab=vss}
N 360 1660 380 1660 {lab=vss}
N 380 1660 380 1690 {lab=vss}
N 380 1690 360 1690 {lab=vss}
C {lab_pin.sym} 380 1690 0 1 {name=l61 lab=vss}
N 180 1460 120 1460 {lab=f2_m1}
N 120 1460 120 1660 {lab=f2_m1}
N 120 1660 180 1660 {lab=f2_m1}
C {lab_pin.sym} 180 1540 0 0 {name=l62 lab=por}
C {lab_pin.sym} 320 1660 0 0 {name=l63 lab=por}
T {reset NOR, the same} 120 1360 0 0 0.15 0.15 {}
T {as in the first flop} 120 1375 0 0 0.15 0.15 {}
N 360 1600 520 1600 {lab=f2_m2}
C {lab_pin.sym} 480 1600 0 1 {name=l64 lab=f2_m2}
C {capa.sym} 440 1660 0 0 {name=Cw_f2_m2 m=1 value=1f}
N 440 1600 440 1630 {lab=f2_m2}
C {lab_pin.sym} 440 1690 0 1 {name=l65 lab=vss}
T {wire-load} 420 1710 0 0 0.15 0.15 {}
T {estimate} 420 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1460 0 0 {name=MP_f2_mkd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MP_f2_mkc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=MN_f2_mkc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1740 0 0 {name=MN_f2_mkd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1490 620 1510 {lab=f2_mk_p}
N 620 1690 620 1710 {lab=f2_mk_n}
N 620 1570 620 1630 {lab=f2_m1}
N 620 1460 640 1460 {lab=vdd}
N 620 1540 640 1540 {lab=vdd}
N 640 1540 640 1430 {lab=vdd}
N 640 1430 620 1430 {lab=vdd}
C {lab_pin.sym} 640 1430 0 1 {name=l66 lab=vdd}
N 620 1660 640 1660 {lab=vss}
N 620 1740 640 1740 {lab=vss}
N 640 1660 640 1770 {lab=vss}
N 640 1770 620 1770 {lab=vss}
C {lab_pin.sym} 640 1770 0 1 {name=l67 lab=vss}
N 580 1460 520 1460 {lab=f2_m2}
N 520 1460 520 1740 {lab=f2_m2}
N 520 1740 580 1740 {lab=f2_m2}
C {lab_pin.sym} 580 1540 0 0 {name=l68 lab=ckb}
C {lab_pin.sym} 580 1660 0 0 {name=l69 lab=ck}
T {keeper, as in the first flop} 520 1360 0 0 0.15 0.15 {}
N 620 1600 700 1600 {lab=f2_m1}
N 700 1600 700 1830 {lab=f2_m1}
N 700 1830 90 1830 {lab=f2_m1}
N 90 1830 90 1600 {lab=f2_m1}
N 200 1830 200 1860 {lab=f2_m1}
C {capa.sym} 200 1890 0 0 {name=Cw_f2_m1 m=1 value=1f}
C {lab_pin.sym} 200 1920 0 1 {name=l70 lab=vss}
T {wire-load estimate} 210 1875 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1600 0 0 {name=l71 lab=f2_m2}
N 760 1600 820 1600 {lab=f2_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1460 0 0 {name=MP_f2_sid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1540 0 0 {name=MP_f2_sic l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1660 0 0 {name=MN_f2_sic l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1740 0 0 {name=MN_f2_sid l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 1490 920 1510 {lab=f2_si_p}
N 920 1690 920 1710 {lab=f2_si_n}
N 920 1570 920 1630 {lab=f2_s1}
N 920 1460 940 1460 {lab=vdd}
N 920 1540 940 1540 {lab=vdd}
N 940 1540 940 1430 {lab=vdd}
N 940 1430 920 1430 {lab=vdd}
C {lab_pin.sym} 940 1430 0 1 {name=l72 lab=vdd}
N 920 1660 940 1660 {lab=vss}
N 920 1740 940 1740 {lab=vss}
N 940 1660 940 1770 {lab=vss}
N 940 1770 920 1770 {lab=vss}
C {lab_pin.sym} 940 1770 0 1 {name=l73 lab=vss}
N 880 1460 820 1460 {lab=f2_m2}
N 820 1460 820 1740 {lab=f2_m2}
N 820 1740 880 1740 {lab=f2_m2}
C {lab_pin.sym} 880 1540 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 880 1660 0 0 {name=l75 lab=ck}
T {slave input, FO3 into} 820 1360 0 0 0.15 0.15 {}
T {the reset driver} 820 1375 0 0 0.15 0.15 {}
N 920 1600 1080 1600 {lab=f2_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1480 0 0 {name=MP_f2_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 1510 1040 1600 {lab=f2_s1}
N 1040 1480 1060 1480 {lab=vdd}
N 1060 1480 1060 1450 {lab=vdd}
N 1060 1450 1040 1450 {lab=vdd}
C {lab_pin.sym} 1060 1450 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1000 1480 0 0 {name=l77 lab=por_n}
T {direct reset, asserts} 1000 1395 0 0 0.15 0.15 {}
T {rst_n as soon as por_n falls} 1000 1410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1540 0 0 {name=MP_f2_sf l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1660 0 0 {name=MN_f2_sf l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1080 1540 1080 1660 {lab=f2_s1}
N 1120 1570 1120 1630 {lab=f2_s2}
N 1120 1540 1140 1540 {lab=vdd}
N 1140 1540 1140 1510 {lab=vdd}
N 1140 1510 1120 1510 {lab=vdd}
C {lab_pin.sym} 1140 1510 0 1 {name=l78 lab=vdd}
N 1120 1660 1140 1660 {lab=vss}
N 1140 1660 1140 1690 {lab=vss}
N 1140 1690 1120 1690 {lab=vss}
C {lab_pin.sym} 1140 1690 0 1 {name=l79 lab=vss}
T {keeper gate only,} 1100 1710 0 0 0.15 0.15 {}
T {minimum size} 1100 1725 0 0 0.15 0.15 {}
N 1120 1600 1280 1600 {lab=f2_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1460 0 0 {name=MP_f2_skd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1540 0 0 {name=MP_f2_skc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1660 0 0 {name=MN_f2_skc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1740 0 0 {name=MN_f2_skd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1380 1490 1380 1510 {lab=f2_sk_p}
N 1380 1690 1380 1710 {lab=f2_sk_n}
N 1380 1570 1380 1630 {lab=f2_s1}
N 1380 1460 1400 1460 {lab=vdd}
N 1380 1540 1400 1540 {lab=vdd}
N 1400 1540 1400 1430 {lab=vdd}
N 1400 1430 1380 1430 {lab=vdd}
C {lab_pin.sym} 1400 1430 0 1 {name=l80 lab=vdd}
N 1380 1660 1400 1660 {lab=vss}
N 1380 1740 1400 1740 {lab=vss}
N 1400 1660 1400 1770 {lab=vss}
N 1400 1770 1380 1770 {lab=vss}
C {lab_pin.sym} 1400 1770 0 1 {name=l81 lab=vss}
N 1340 1460 1280 1460 {lab=f2_s2}
N 1280 1460 1280 1740 {lab=f2_s2}
N 1280 1740 1340 1740 {lab=f2_s2}
C {lab_pin.sym} 1340 1540 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1340 1660 0 0 {name=l83 lab=ckb}
T {keeper, as in the first flop} 1280 1360 0 0 0.15 0.15 {}
N 1380 1600 1460 1600 {lab=f2_s1}
N 1460 1600 1460 1830 {lab=f2_s1}
N 1460 1830 1000 1830 {lab=f2_s1}
N 1000 1830 1000 1600 {lab=f2_s1}
C {lab_pin.sym} 1240 1830 0 0 {name=l84 lab=f2_s1}
N 1140 1830 1140 1860 {lab=f2_s1}
C {capa.sym} 1140 1890 0 0 {name=Cw_f2_s1 m=1 value=1f}
C {lab_pin.sym} 1140 1920 0 1 {name=l85 lab=vss}
T {wire-load estimate} 1150 1875 0 0 0.15 0.15 {}
C {lab_pin.sym} 1540 1600 0 0 {name=l86 lab=f2_s1}
N 1540 1600 1580 1600 {lab=f2_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1540 0 0 {name=MP_rst_drv l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1660 0 0 {name=MN_rst_drv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 1540 1580 1660 {lab=f2_s1}
N 1620 1570 1620 1630 {lab=rst_n}
N 1620 1540 1640 1540 {lab=vdd}
N 1640 1540 1640 1510 {lab=vdd}
N 1640 1510 1620 1510 {lab=vdd}
C {lab_pin.sym} 1640 1510 0 1 {name=l87 lab=vdd}
N 1620 1660 1640 1660 {lab=vss}
N 1640 1660 1640 1690 {lab=vss}
N 1640 1690 1620 1690 {lab=vss}
C {lab_pin.sym} 1640 1690 0 1 {name=l88 lab=vss}
T {three divider resets} 1560 1450 0 0 0.15 0.15 {}
T {and their route} 1560 1465 0 0 0.15 0.15 {}
N 1620 1600 1760 1600 {lab=rst_n}
C {capa.sym} 1700 1660 0 0 {name=Cw_rst_n m=1 value=3f}
N 1700 1600 1700 1630 {lab=rst_n}
C {lab_pin.sym} 1700 1690 0 1 {name=l89 lab=vss}
T {wire-load estimate} 1660 1710 0 0 0.15 0.15 {}
