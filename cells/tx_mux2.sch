v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {y is the inverse of a while ck is high and of b while ck is low, both taken on rising ck} -200 -800 0 0 0.3 0.3 {}
T {b_retimed is b held from one rising ck to the next, for the dp mux} -200 -760 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=a}
C {ipin.sym} -200 600 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 -350 0 0 {name=p4 lab=ckb}
C {opin.sym} 1240 30 0 0 {name=p5 lab=y}
C {opin.sym} 1100 540 0 0 {name=p6 lab=b_retimed}
C {iopin.sym} -200 -650 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -600 0 0 {name=p8 lab=vss}
N -200 -500 -100 -500 {lab=ck}
C {capa.sym} -100 -470 0 0 {name=Cw_ck m=1 value=3f}
C {lab_pin.sym} -100 -440 0 1 {name=l1 lab=vss}
T {wire-load estimate} -90 -485 0 0 0.15 0.15 {}
N -200 -350 -100 -350 {lab=ckb}
C {capa.sym} -100 -320 0 0 {name=Cw_ckb m=1 value=3f}
C {lab_pin.sym} -100 -290 0 1 {name=l2 lab=vss}
T {wire-load estimate} -90 -335 0 0 0.15 0.15 {}
N -200 0 -80 0 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP_la_ind l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_la_inc l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_la_inc l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_la_ind l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -110 20 -90 {lab=la_in_p}
N 20 90 20 110 {lab=la_in_n}
N 20 -30 20 30 {lab=la_x}
N 20 -140 40 -140 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -170 {lab=vdd}
N 40 -170 20 -170 {lab=vdd}
C {lab_pin.sym} 40 -170 0 1 {name=l3 lab=vdd}
N 20 60 40 60 {lab=vss}
N 20 140 40 140 {lab=vss}
N 40 60 40 170 {lab=vss}
N 40 170 20 170 {lab=vss}
C {lab_pin.sym} 40 170 0 1 {name=l4 lab=vss}
N -20 -140 -80 -140 {lab=a}
N -80 -140 -80 140 {lab=a}
N -80 140 -20 140 {lab=a}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ckb}
T {input stack, sized so that a_held} -80 -240 0 0 0.15 0.15 {}
T {settles well before its select} -80 -225 0 0 0.15 0.15 {}
N 20 0 180 0 {lab=la_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP_la_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN_la_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -60 180 60 {lab=la_x}
N 220 -30 220 30 {lab=a_held}
N 220 -60 240 -60 {lab=vdd}
N 240 -60 240 -90 {lab=vdd}
N 240 -90 220 -90 {lab=vdd}
C {lab_pin.sym} 240 -90 0 1 {name=l7 lab=vdd}
N 220 60 240 60 {lab=vss}
N 240 60 240 90 {lab=vss}
N 240 90 220 90 {lab=vss}
C {lab_pin.sym} 240 90 0 1 {name=l8 lab=vss}
T {one select gate, the same} 160 -150 0 0 0.15 0.15 {}
T {as the b_retimed driver} 160 -135 0 0 0.15 0.15 {}
N 220 0 380 0 {lab=a_held}
C {lab_pin.sym} 340 0 0 1 {name=l9 lab=a_held}
C {capa.sym} 300 60 0 0 {name=Cw_a_held m=1 value=1f}
N 300 0 300 30 {lab=a_held}
C {lab_pin.sym} 300 90 0 1 {name=l10 lab=vss}
T {wire-load} 260 110 0 0 0.15 0.15 {}
T {estimate} 260 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -140 0 0 {name=MP_la_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=MP_la_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MN_la_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 140 0 0 {name=MN_la_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 -110 480 -90 {lab=la_keep_p}
N 480 90 480 110 {lab=la_keep_n}
N 480 -30 480 30 {lab=la_x}
N 480 -140 500 -140 {lab=vdd}
N 480 -60 500 -60 {lab=vdd}
N 500 -60 500 -170 {lab=vdd}
N 500 -170 480 -170 {lab=vdd}
C {lab_pin.sym} 500 -170 0 1 {name=l11 lab=vdd}
N 480 60 500 60 {lab=vss}
N 480 140 500 140 {lab=vss}
N 500 60 500 170 {lab=vss}
N 500 170 480 170 {lab=vss}
C {lab_pin.sym} 500 170 0 1 {name=l12 lab=vss}
N 440 -140 380 -140 {lab=a_held}
N 380 -140 380 140 {lab=a_held}
N 380 140 440 140 {lab=a_held}
C {lab_pin.sym} 440 -60 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 440 60 0 0 {name=l14 lab=ck}
T {keeper, minimum size} 380 -240 0 0 0.15 0.15 {}
T {so the input stack wins} 380 -225 0 0 0.15 0.15 {}
N 480 0 560 0 {lab=la_x}
N 560 0 560 230 {lab=la_x}
N 560 230 100 230 {lab=la_x}
N 100 230 100 0 {lab=la_x}
N -200 600 -80 600 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MP_lb_ind l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP_lb_inc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN_lb_inc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MN_lb_ind l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {lab=lb_in_p}
N 20 690 20 710 {lab=lb_in_n}
N 20 570 20 630 {lab=lb_x}
N 20 460 40 460 {lab=vdd}
N 20 540 40 540 {lab=vdd}
N 40 540 40 430 {lab=vdd}
N 40 430 20 430 {lab=vdd}
C {lab_pin.sym} 40 430 0 1 {name=l15 lab=vdd}
N 20 660 40 660 {lab=vss}
N 20 740 40 740 {lab=vss}
N 40 660 40 770 {lab=vss}
N 40 770 20 770 {lab=vss}
C {lab_pin.sym} 40 770 0 1 {name=l16 lab=vss}
N -20 460 -80 460 {lab=b}
N -80 460 -80 740 {lab=b}
N -80 740 -20 740 {lab=b}
C {lab_pin.sym} -20 540 0 0 {name=l17 lab=ck}
C {lab_pin.sym} -20 660 0 0 {name=l18 lab=ckb}
T {input stack, FO3 into} -80 360 0 0 0.15 0.15 {}
T {the retiming latch} -80 375 0 0 0.15 0.15 {}
N 20 600 180 600 {lab=lb_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MP_lb_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MN_lb_out l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 540 180 660 {lab=lb_x}
N 220 570 220 630 {lab=b_early}
N 220 540 240 540 {lab=vdd}
N 240 540 240 510 {lab=vdd}
N 240 510 220 510 {lab=vdd}
C {lab_pin.sym} 240 510 0 1 {name=l19 lab=vdd}
N 220 660 240 660 {lab=vss}
N 240 660 240 690 {lab=vss}
N 240 690 220 690 {lab=vss}
C {lab_pin.sym} 240 690 0 1 {name=l20 lab=vss}
T {drives only the} 160 450 0 0 0.15 0.15 {}
T {retiming latch} 160 465 0 0 0.15 0.15 {}
N 220 600 380 600 {lab=b_early}
C {lab_pin.sym} 340 600 0 1 {name=l21 lab=b_early}
C {capa.sym} 300 660 0 0 {name=Cw_b_early m=1 value=1f}
N 300 600 300 630 {lab=b_early}
C {lab_pin.sym} 300 690 0 1 {name=l22 lab=vss}
T {wire-load} 260 710 0 0 0.15 0.15 {}
T {estimate} 260 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 460 0 0 {name=MP_lb_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MP_lb_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=MN_lb_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 740 0 0 {name=MN_lb_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 490 480 510 {lab=lb_keep_p}
N 480 690 480 710 {lab=lb_keep_n}
N 480 570 480 630 {lab=lb_x}
N 480 460 500 460 {lab=vdd}
N 480 540 500 540 {lab=vdd}
N 500 540 500 430 {lab=vdd}
N 500 430 480 430 {lab=vdd}
C {lab_pin.sym} 500 430 0 1 {name=l23 lab=vdd}
N 480 660 500 660 {lab=vss}
N 480 740 500 740 {lab=vss}
N 500 660 500 770 {lab=vss}
N 500 770 480 770 {lab=vss}
C {lab_pin.sym} 500 770 0 1 {name=l24 lab=vss}
N 440 460 380 460 {lab=b_early}
N 380 460 380 740 {lab=b_early}
N 380 740 440 740 {lab=b_early}
C {lab_pin.sym} 440 540 0 0 {name=l25 lab=ckb}
C {lab_pin.sym} 440 660 0 0 {name=l26 lab=ck}
T {keeper, weak so that} 380 360 0 0 0.15 0.15 {}
T {a new b overwrites it} 380 375 0 0 0.15 0.15 {}
N 480 600 560 600 {lab=lb_x}
N 560 600 560 830 {lab=lb_x}
N 560 830 100 830 {lab=lb_x}
N 100 830 100 600 {lab=lb_x}
C {lab_pin.sym} 620 600 0 0 {name=l27 lab=b_early}
N 620 600 680 600 {lab=b_early}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 460 0 0 {name=MP_lr_ind l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 540 0 0 {name=MP_lr_inc l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 660 0 0 {name=MN_lr_inc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 740 0 0 {name=MN_lr_ind l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 490 780 510 {lab=lr_in_p}
N 780 690 780 710 {lab=lr_in_n}
N 780 570 780 630 {lab=lr_x}
N 780 460 800 460 {lab=vdd}
N 780 540 800 540 {lab=vdd}
N 800 540 800 430 {lab=vdd}
N 800 430 780 430 {lab=vdd}
C {lab_pin.sym} 800 430 0 1 {name=l28 lab=vdd}
N 780 660 800 660 {lab=vss}
N 780 740 800 740 {lab=vss}
N 800 660 800 770 {lab=vss}
N 800 770 780 770 {lab=vss}
C {lab_pin.sym} 800 770 0 1 {name=l29 lab=vss}
N 740 460 680 460 {lab=b_early}
N 680 460 680 740 {lab=b_early}
N 680 740 740 740 {lab=b_early}
C {lab_pin.sym} 740 540 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 740 660 0 0 {name=l31 lab=ck}
T {retiming stack, sets how early} 680 360 0 0 0.15 0.15 {}
T {b_retimed settles before its select} 680 375 0 0 0.15 0.15 {}
N 780 600 940 600 {lab=lr_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 540 0 0 {name=MP_lr_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MN_lr_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 540 940 660 {lab=lr_x}
N 980 570 980 630 {lab=b_retimed}
N 980 540 1000 540 {lab=vdd}
N 1000 540 1000 510 {lab=vdd}
N 1000 510 980 510 {lab=vdd}
C {lab_pin.sym} 1000 510 0 1 {name=l32 lab=vdd}
N 980 660 1000 660 {lab=vss}
N 1000 660 1000 690 {lab=vss}
N 1000 690 980 690 {lab=vss}
C {lab_pin.sym} 1000 690 0 1 {name=l33 lab=vss}
T {select gate and the} 920 450 0 0 0.15 0.15 {}
T {dp mux latch} 920 465 0 0 0.15 0.15 {}
N 980 600 1140 600 {lab=b_retimed}
N 1100 600 1100 540 {lab=b_retimed}
C {capa.sym} 1060 660 0 0 {name=Cw_b_retimed m=1 value=1f}
N 1060 600 1060 630 {lab=b_retimed}
C {lab_pin.sym} 1060 690 0 1 {name=l34 lab=vss}
T {wire-load} 1020 710 0 0 0.15 0.15 {}
T {estimate} 1020 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 460 0 0 {name=MP_lr_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 540 0 0 {name=MP_lr_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 660 0 0 {name=MN_lr_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 740 0 0 {name=MN_lr_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 490 1240 510 {lab=lr_keep_p}
N 1240 690 1240 710 {lab=lr_keep_n}
N 1240 570 1240 630 {lab=lr_x}
N 1240 460 1260 460 {lab=vdd}
N 1240 540 1260 540 {lab=vdd}
N 1260 540 1260 430 {lab=vdd}
N 1260 430 1240 430 {lab=vdd}
C {lab_pin.sym} 1260 430 0 1 {name=l35 lab=vdd}
N 1240 660 1260 660 {lab=vss}
N 1240 740 1260 740 {lab=vss}
N 1260 660 1260 770 {lab=vss}
N 1260 770 1240 770 {lab=vss}
C {lab_pin.sym} 1260 770 0 1 {name=l36 lab=vss}
N 1200 460 1140 460 {lab=b_retimed}
N 1140 460 1140 740 {lab=b_retimed}
N 1140 740 1200 740 {lab=b_retimed}
C {lab_pin.sym} 1200 540 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 1200 660 0 0 {name=l38 lab=ckb}
T {keeper, as in the b latch} 1140 360 0 0 0.15 0.15 {}
N 1240 600 1320 600 {lab=lr_x}
N 1320 600 1320 830 {lab=lr_x}
N 1320 830 860 830 {lab=lr_x}
N 860 830 860 600 {lab=lr_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN_sel_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 2 1 {name=MP_sel_a l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -30 820 -50 {lab=sel}
N 820 -50 960 -50 {lab=sel}
N 960 -50 960 -30 {lab=sel}
N 820 30 820 50 {lab=a_held}
N 820 50 960 50 {lab=a_held}
N 960 50 960 30 {lab=a_held}
N 890 50 890 80 {lab=a_held}
C {lab_pin.sym} 890 80 0 0 {name=l39 lab=a_held}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=ck}
C {lab_pin.sym} 920 0 0 0 {name=l41 lab=ckb}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 960 0 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN_sel_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 160 2 1 {name=MP_sel_b l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 130 820 110 {lab=sel}
N 820 110 960 110 {lab=sel}
N 960 110 960 130 {lab=sel}
N 820 190 820 210 {lab=b_retimed}
N 820 210 960 210 {lab=b_retimed}
N 960 210 960 190 {lab=b_retimed}
N 890 210 890 240 {lab=b_retimed}
C {lab_pin.sym} 890 240 0 0 {name=l44 lab=b_retimed}
C {lab_pin.sym} 780 160 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 920 160 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 820 160 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 160 0 1 {name=l48 lab=vdd}
T {select N at 1u sets the clock-to-output,} 760 -110 0 0 0.15 0.15 {}
T {P at 2.6 times N so dm rises and falls alike} 760 -95 0 0 0.15 0.15 {}
N 960 -50 1040 -50 {lab=sel}
N 960 110 1040 110 {lab=sel}
N 1040 -50 1040 170 {lab=sel}
C {capa.sym} 1040 200 0 0 {name=Cw_sel m=1 value=1f}
C {lab_pin.sym} 1040 230 0 1 {name=l49 lab=vss}
T {wire-load estimate} 1050 240 0 0 0.15 0.15 {}
N 1040 30 1100 30 {lab=sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -30 0 0 {name=MP_out l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 90 0 0 {name=MN_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 -30 1100 90 {lab=sel}
N 1140 0 1140 60 {lab=y}
N 1140 -30 1160 -30 {lab=vdd}
N 1160 -30 1160 -60 {lab=vdd}
N 1160 -60 1140 -60 {lab=vdd}
C {lab_pin.sym} 1160 -60 0 1 {name=l50 lab=vdd}
N 1140 90 1160 90 {lab=vss}
N 1160 90 1160 120 {lab=vss}
N 1160 120 1140 120 {lab=vss}
C {lab_pin.sym} 1160 120 0 1 {name=l51 lab=vss}
N 1140 30 1240 30 {lab=y}
T {FO3 into the serializer buffer,} 1080 -110 0 0 0.15 0.15 {}
T {P/N of 1.68 so rising and falling} 1080 -95 0 0 0.15 0.15 {}
T {lines cross mid-rail together} 1080 -80 0 0 0.15 0.15 {}
