v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {segment logic of s8 to s1, retimed lines picked by static enables} -700 -240 0 0 0.4 0.4 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=data}
C {ipin.sym} -700 40 0 0 {name=p2 lab=data_b}
C {ipin.sym} -700 80 0 0 {name=p3 lab=rise}
C {ipin.sym} -700 120 0 0 {name=p4 lab=rise_b}
C {ipin.sym} -700 160 0 0 {name=p5 lab=fall}
C {ipin.sym} -700 200 0 0 {name=p6 lab=fall_b}
C {ipin.sym} -700 240 0 0 {name=p7 lab=trans}
C {ipin.sym} -700 280 0 0 {name=p8 lab=trans_b}
C {ipin.sym} -700 320 0 0 {name=p9 lab=drive}
C {ipin.sym} -700 360 0 0 {name=p10 lab=shunt}
C {ipin.sym} -700 400 0 0 {name=p11 lab=up}
C {ipin.sym} -700 440 0 0 {name=p12 lab=down}
C {ipin.sym} -700 480 0 0 {name=p13 lab=en}
C {opin.sym} -600 520 0 0 {name=p14 lab=pu}
C {opin.sym} -600 560 0 0 {name=p15 lab=pub}
C {opin.sym} -600 600 0 0 {name=p16 lab=pd}
C {opin.sym} -600 640 0 0 {name=p17 lab=pdb}
C {opin.sym} -600 680 0 0 {name=p18 lab=sh}
C {opin.sym} -600 720 0 0 {name=p19 lab=shb}
C {iopin.sym} -700 760 0 0 {name=p20 lab=vdd}
C {iopin.sym} -700 800 0 0 {name=p21 lab=vss}
T {enables gated by en (static, minimum size)} -20 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mdrive_on_b_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mdrive_on_b_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mdrive_on_b_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mdrive_on_b_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 30 20 70 {lab=drive_on_b}
N 120 30 120 50 {lab=drive_on_b}
N 20 50 120 50 {lab=drive_on_b}
N 20 130 20 140 {lab=drive_on_m}
N -20 0 -20 100 {lab=drive}
C {lab_pin.sym} -20 50 0 0 {name=l1 lab=drive}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -20 170 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=vss}
N 120 50 280 50 {lab=drive_on_b}
C {lab_pin.sym} 200 50 0 1 {name=l11 lab=drive_on_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mdrive_on_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mdrive_on_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 30 320 70 {lab=drive_on}
N 280 0 280 100 {lab=drive_on_b}
C {lab_pin.sym} 320 50 0 1 {name=l12 lab=drive_on}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mshunt_on_b_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=Mshunt_on_b_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mshunt_on_b_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=Mshunt_on_b_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 430 20 470 {lab=shunt_on_b}
N 120 430 120 450 {lab=shunt_on_b}
N 20 450 120 450 {lab=shunt_on_b}
N 20 530 20 540 {lab=shunt_on_m}
N -20 400 -20 500 {lab=shunt}
C {lab_pin.sym} -20 450 0 0 {name=l17 lab=shunt}
C {lab_pin.sym} 80 400 0 0 {name=l18 lab=en}
C {lab_pin.sym} -20 570 0 0 {name=l19 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 120 400 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=vss}
N 120 450 280 450 {lab=shunt_on_b}
C {lab_pin.sym} 200 450 0 1 {name=l27 lab=shunt_on_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Mshunt_on_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mshunt_on_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 430 320 470 {lab=shunt_on}
N 280 400 280 500 {lab=shunt_on_b}
C {lab_pin.sym} 320 450 0 1 {name=l28 lab=shunt_on}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 400 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mup_on_b_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=Mup_on_b_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mup_on_b_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=Mup_on_b_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 830 20 870 {lab=up_on_b}
N 120 830 120 850 {lab=up_on_b}
N 20 850 120 850 {lab=up_on_b}
N 20 930 20 940 {lab=up_on_m}
N -20 800 -20 900 {lab=up}
C {lab_pin.sym} -20 850 0 0 {name=l33 lab=up}
C {lab_pin.sym} 80 800 0 0 {name=l34 lab=en}
C {lab_pin.sym} -20 970 0 0 {name=l35 lab=en}
C {lab_pin.sym} 20 770 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 120 770 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 120 800 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 970 0 1 {name=l42 lab=vss}
N 120 850 280 850 {lab=up_on_b}
C {lab_pin.sym} 200 850 0 1 {name=l43 lab=up_on_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Mup_on_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Mup_on_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 830 320 870 {lab=up_on}
N 280 800 280 900 {lab=up_on_b}
C {lab_pin.sym} 320 850 0 1 {name=l44 lab=up_on}
C {lab_pin.sym} 320 770 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 320 800 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mdown_on_b_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=Mdown_on_b_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mdown_on_b_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1370 0 0 {name=Mdown_on_b_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1230 20 1270 {lab=down_on_b}
N 120 1230 120 1250 {lab=down_on_b}
N 20 1250 120 1250 {lab=down_on_b}
N 20 1330 20 1340 {lab=down_on_m}
N -20 1200 -20 1300 {lab=down}
C {lab_pin.sym} -20 1250 0 0 {name=l49 lab=down}
C {lab_pin.sym} 80 1200 0 0 {name=l50 lab=en}
C {lab_pin.sym} -20 1370 0 0 {name=l51 lab=en}
C {lab_pin.sym} 20 1170 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 120 1170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 120 1200 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 1370 0 1 {name=l58 lab=vss}
N 120 1250 280 1250 {lab=down_on_b}
C {lab_pin.sym} 200 1250 0 1 {name=l59 lab=down_on_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mdown_on_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=Mdown_on_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 1230 320 1270 {lab=down_on}
N 280 1200 280 1300 {lab=down_on_b}
C {lab_pin.sym} 320 1250 0 1 {name=l60 lab=down_on}
C {lab_pin.sym} 320 1170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 320 1200 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 320 1330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l64 lab=vss}
T {mux selects (static, minimum size)} 580 -140 0 0 0.3 0.3 {}
T {sel_data: drive on every bit} 560 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Msel_data_p1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 70 0 0 {name=Msel_data_p2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=Msel_data_p3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 210 0 0 {name=Msel_data_p4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 30 620 40 {lab=sel_data_m1}
N 620 100 620 110 {lab=sel_data_m2}
N 620 170 620 180 {lab=sel_data_m3}
N 620 240 620 310 {lab=sel_data}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=Msel_data_n1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=Msel_data_n2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=Msel_data_n3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=Msel_data_n4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 310 720 310 {lab=sel_data}
N 720 310 820 310 {lab=sel_data}
N 820 310 920 310 {lab=sel_data}
C {lab_pin.sym} 580 0 0 0 {name=l65 lab=drive_on_b}
C {lab_pin.sym} 580 70 0 0 {name=l66 lab=shunt_on}
C {lab_pin.sym} 580 140 0 0 {name=l67 lab=up_on}
C {lab_pin.sym} 580 210 0 0 {name=l68 lab=down_on}
C {lab_pin.sym} 580 340 0 0 {name=l69 lab=drive_on_b}
C {lab_pin.sym} 680 340 0 0 {name=l70 lab=shunt_on}
C {lab_pin.sym} 780 340 0 0 {name=l71 lab=up_on}
C {lab_pin.sym} 880 340 0 0 {name=l72 lab=down_on}
C {lab_pin.sym} 620 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 620 140 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 620 210 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 620 340 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 370 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 720 340 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 370 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 820 340 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 370 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 920 340 0 1 {name=l85 lab=vss}
N 620 275 1080 275 {lab=sel_data}
C {lab_pin.sym} 1000 275 0 1 {name=l86 lab=sel_data}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 225 0 0 {name=Msel_data_b_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 325 0 0 {name=Msel_data_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 255 1120 295 {lab=sel_data_b}
N 1080 225 1080 325 {lab=sel_data}
C {lab_pin.sym} 1120 275 0 1 {name=l87 lab=sel_data_b}
C {lab_pin.sym} 1120 195 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1120 225 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1120 355 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1120 325 0 1 {name=l91 lab=vss}
T {sel_shunt} 560 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Msel_shunt_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 570 0 0 {name=Msel_shunt_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Msel_shunt_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=Msel_shunt_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 530 620 540 {lab=sel_shunt_m}
N 620 600 620 670 {lab=sel_shunt}
N 620 670 720 670 {lab=sel_shunt}
C {lab_pin.sym} 580 500 0 0 {name=l92 lab=drive_on_b}
C {lab_pin.sym} 580 570 0 0 {name=l93 lab=shunt_on_b}
C {lab_pin.sym} 580 700 0 0 {name=l94 lab=drive_on_b}
C {lab_pin.sym} 680 700 0 0 {name=l95 lab=shunt_on_b}
C {lab_pin.sym} 620 470 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 620 570 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 620 730 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 620 700 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 720 730 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l102 lab=vss}
N 720 670 1080 670 {lab=sel_shunt}
C {lab_pin.sym} 900 670 0 1 {name=l103 lab=sel_shunt}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 620 0 0 {name=Msel_shunt_b_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=Msel_shunt_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 650 1120 690 {lab=sel_shunt_b}
N 1080 620 1080 720 {lab=sel_shunt}
C {lab_pin.sym} 1120 670 0 1 {name=l104 lab=sel_shunt_b}
C {lab_pin.sym} 1120 590 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1120 620 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1120 750 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 720 0 1 {name=l108 lab=vss}
T {sel_up} 560 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Msel_up_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 970 0 0 {name=Msel_up_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Msel_up_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=Msel_up_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 930 620 940 {lab=sel_up_m}
N 620 1000 620 1070 {lab=sel_up}
N 620 1070 720 1070 {lab=sel_up}
C {lab_pin.sym} 580 900 0 0 {name=l109 lab=drive_on_b}
C {lab_pin.sym} 580 970 0 0 {name=l110 lab=up_on_b}
C {lab_pin.sym} 580 1100 0 0 {name=l111 lab=drive_on_b}
C {lab_pin.sym} 680 1100 0 0 {name=l112 lab=up_on_b}
C {lab_pin.sym} 620 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 620 970 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1130 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 620 1100 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 720 1130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l119 lab=vss}
N 720 1070 1080 1070 {lab=sel_up}
C {lab_pin.sym} 900 1070 0 1 {name=l120 lab=sel_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1020 0 0 {name=Msel_up_b_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=Msel_up_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1050 1120 1090 {lab=sel_up_b}
N 1080 1020 1080 1120 {lab=sel_up}
C {lab_pin.sym} 1120 1070 0 1 {name=l121 lab=sel_up_b}
C {lab_pin.sym} 1120 990 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1120 1020 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1120 1150 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1120 1120 0 1 {name=l125 lab=vss}
T {sel_down} 560 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Msel_down_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1370 0 0 {name=Msel_down_pb l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Msel_down_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=Msel_down_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1330 620 1340 {lab=sel_down_m}
N 620 1400 620 1470 {lab=sel_down}
N 620 1470 720 1470 {lab=sel_down}
C {lab_pin.sym} 580 1300 0 0 {name=l126 lab=drive_on_b}
C {lab_pin.sym} 580 1370 0 0 {name=l127 lab=down_on_b}
C {lab_pin.sym} 580 1500 0 0 {name=l128 lab=drive_on_b}
C {lab_pin.sym} 680 1500 0 0 {name=l129 lab=down_on_b}
C {lab_pin.sym} 620 1270 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 620 1300 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 620 1370 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 620 1530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 720 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 1500 0 1 {name=l136 lab=vss}
N 720 1470 1080 1470 {lab=sel_down}
C {lab_pin.sym} 900 1470 0 1 {name=l137 lab=sel_down}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1420 0 0 {name=Msel_down_b_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1520 0 0 {name=Msel_down_b_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1450 1120 1490 {lab=sel_down_b}
N 1080 1420 1080 1520 {lab=sel_down}
C {lab_pin.sym} 1120 1470 0 1 {name=l138 lab=sel_down_b}
C {lab_pin.sym} 1120 1390 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1120 1420 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1120 1550 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1120 1520 0 1 {name=l142 lab=vss}
T {line inverters} 1240 -140 0 0 0.3 0.3 {}
T {P 1.0 / N 0.8 um for the shb row, 3.6 um of gate. The wider NMOS gives the falling output the rising one's delay (within 3 ps at every corner), so complementary requests cross together} 1220 -110 0 0 0.15 0.15 {}
T {behind its select, about fanout 2.4} 1220 -95 0 0 0.15 0.15 {}
T {each loads its line with 3.0 fF at tt, at settings 1 and 16 alike} 1220 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=Mdata_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=Mdata_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 30 1360 70 {lab=data_sel}
N 1320 0 1320 100 {lab=data_b}
C {lab_pin.sym} 1320 50 0 0 {name=l341 lab=data_b}
C {lab_pin.sym} 1360 -30 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 1360 0 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1360 130 0 1 {name=l344 lab=vss}
C {lab_pin.sym} 1360 100 0 1 {name=l345 lab=vss}
N 1360 50 1420 50 {lab=data_sel}
N 1420 50 1480 50 {lab=data_sel}
C {capa.sym} 1420 80 0 0 {name=Cw_data_sel m=1 value=1f}
C {lab_pin.sym} 1420 110 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1480 50 0 1 {name=l347 lab=data_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=Mdata_b_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=Mdata_b_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 230 1360 270 {lab=data_b_sel}
N 1320 200 1320 300 {lab=data}
C {lab_pin.sym} 1320 250 0 0 {name=l348 lab=data}
C {lab_pin.sym} 1360 170 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1360 200 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 1360 330 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 1360 300 0 1 {name=l352 lab=vss}
N 1360 250 1420 250 {lab=data_b_sel}
N 1420 250 1480 250 {lab=data_b_sel}
C {capa.sym} 1420 280 0 0 {name=Cw_data_b_sel m=1 value=1f}
C {lab_pin.sym} 1420 310 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1480 250 0 1 {name=l354 lab=data_b_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=Mrise_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 500 0 0 {name=Mrise_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 430 1360 470 {lab=rise_sel}
N 1320 400 1320 500 {lab=rise_b}
C {lab_pin.sym} 1320 450 0 0 {name=l355 lab=rise_b}
C {lab_pin.sym} 1360 370 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 1360 400 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1360 530 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 1360 500 0 1 {name=l359 lab=vss}
N 1360 450 1420 450 {lab=rise_sel}
N 1420 450 1480 450 {lab=rise_sel}
C {capa.sym} 1420 480 0 0 {name=Cw_rise_sel m=1 value=1f}
C {lab_pin.sym} 1420 510 0 0 {name=l360 lab=vss}
C {lab_pin.sym} 1480 450 0 1 {name=l361 lab=rise_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 600 0 0 {name=Mrise_b_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 700 0 0 {name=Mrise_b_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 630 1360 670 {lab=rise_b_sel}
N 1320 600 1320 700 {lab=rise}
C {lab_pin.sym} 1320 650 0 0 {name=l362 lab=rise}
C {lab_pin.sym} 1360 570 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1360 600 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1360 730 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 1360 700 0 1 {name=l366 lab=vss}
N 1360 650 1420 650 {lab=rise_b_sel}
N 1420 650 1480 650 {lab=rise_b_sel}
C {capa.sym} 1420 680 0 0 {name=Cw_rise_b_sel m=1 value=1f}
C {lab_pin.sym} 1420 710 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1480 650 0 1 {name=l368 lab=rise_b_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 0 0 {name=Mfall_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 900 0 0 {name=Mfall_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 830 1360 870 {lab=fall_sel}
N 1320 800 1320 900 {lab=fall_b}
C {lab_pin.sym} 1320 850 0 0 {name=l369 lab=fall_b}
C {lab_pin.sym} 1360 770 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} 1360 800 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1360 930 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 1360 900 0 1 {name=l373 lab=vss}
N 1360 850 1420 850 {lab=fall_sel}
N 1420 850 1480 850 {lab=fall_sel}
C {capa.sym} 1420 880 0 0 {name=Cw_fall_sel m=1 value=1f}
C {lab_pin.sym} 1420 910 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1480 850 0 1 {name=l375 lab=fall_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1000 0 0 {name=Mfall_b_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1100 0 0 {name=Mfall_b_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 1030 1360 1070 {lab=fall_b_sel}
N 1320 1000 1320 1100 {lab=fall}
C {lab_pin.sym} 1320 1050 0 0 {name=l376 lab=fall}
C {lab_pin.sym} 1360 970 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 1360 1000 0 1 {name=l378 lab=vdd}
C {lab_pin.sym} 1360 1130 0 1 {name=l379 lab=vss}
C {lab_pin.sym} 1360 1100 0 1 {name=l380 lab=vss}
N 1360 1050 1420 1050 {lab=fall_b_sel}
N 1420 1050 1480 1050 {lab=fall_b_sel}
C {capa.sym} 1420 1080 0 0 {name=Cw_fall_b_sel m=1 value=1f}
C {lab_pin.sym} 1420 1110 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1480 1050 0 1 {name=l382 lab=fall_b_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1220 0 0 {name=Mtrans_b_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1320 0 0 {name=Mtrans_b_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 1250 1360 1290 {lab=trans_b_sel}
N 1320 1220 1320 1320 {lab=trans}
C {lab_pin.sym} 1320 1270 0 0 {name=l383 lab=trans}
C {lab_pin.sym} 1360 1190 0 1 {name=l384 lab=vdd}
C {lab_pin.sym} 1360 1220 0 1 {name=l385 lab=vdd}
C {lab_pin.sym} 1360 1350 0 1 {name=l386 lab=vss}
C {lab_pin.sym} 1360 1320 0 1 {name=l387 lab=vss}
N 1360 1270 1420 1270 {lab=trans_b_sel}
N 1420 1270 1620 1270 {lab=trans_b_sel}
C {capa.sym} 1420 1300 0 0 {name=Cw_trans_b_sel m=1 value=1f}
C {lab_pin.sym} 1420 1330 0 0 {name=l388 lab=vss}
C {lab_pin.sym} 1480 1270 0 1 {name=l389 lab=trans_b_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1520 0 0 {name=Mtrans_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1620 0 0 {name=Mtrans_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 1550 1360 1590 {lab=trans_sel}
N 1320 1520 1320 1620 {lab=trans_b}
C {lab_pin.sym} 1320 1570 0 0 {name=l390 lab=trans_b}
C {lab_pin.sym} 1360 1490 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1360 1520 0 1 {name=l392 lab=vdd}
C {lab_pin.sym} 1360 1650 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 1360 1620 0 1 {name=l394 lab=vss}
N 1360 1570 1420 1570 {lab=trans_sel}
N 1420 1570 1620 1570 {lab=trans_sel}
C {capa.sym} 1420 1600 0 0 {name=Cw_trans_sel m=1 value=1f}
C {lab_pin.sym} 1420 1630 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 1480 1570 0 1 {name=l396 lab=trans_sel}
T {output muxes, one gate on in each row} 1560 -140 0 0 0.3 0.3 {}
T {data gates 0.15/0.3 um, so each loads its line inverter with under 0.4 fF. The sh and shb gates stay 0.3/0.6 um, because narrower ones delay the shunt turn-on and the shunt of a one-bit run no longer reaches the shunt gate. The off gate passes a static level at the size of its row.} 1560 -90 0 0 0.15 0.15 {}
T {pu} 1500 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=Mpu_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=Mpu_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 70 1720 70 {lab=data_sel}
N 1620 130 1720 130 {lab=pu_node}
N 1720 130 1720 160 {lab=pu_node}
C {lab_pin.sym} 1620 70 0 0 {name=l143 lab=data_sel}
C {lab_pin.sym} 1580 100 0 0 {name=l144 lab=sel_data}
C {lab_pin.sym} 1680 100 0 0 {name=l145 lab=sel_data_b}
C {lab_pin.sym} 1620 100 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=Mpu_shunt_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=Mpu_shunt_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 70 1920 70 {lab=rise_sel}
N 1820 130 1920 130 {lab=pu_node}
N 1920 130 1920 160 {lab=pu_node}
C {lab_pin.sym} 1820 70 0 0 {name=l148 lab=rise_sel}
C {lab_pin.sym} 1780 100 0 0 {name=l149 lab=sel_shunt}
C {lab_pin.sym} 1880 100 0 0 {name=l150 lab=sel_shunt_b}
C {lab_pin.sym} 1820 100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=Mpu_down_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 0 {name=Mpu_down_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 70 2120 70 {lab=rise_sel}
N 2020 130 2120 130 {lab=pu_node}
N 2120 130 2120 160 {lab=pu_node}
C {lab_pin.sym} 2020 70 0 0 {name=l153 lab=rise_sel}
C {lab_pin.sym} 1980 100 0 0 {name=l154 lab=sel_down}
C {lab_pin.sym} 2080 100 0 0 {name=l155 lab=sel_down_b}
C {lab_pin.sym} 2020 100 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=Mpu_up_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=Mpu_up_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 70 2320 70 {lab=fall_b_sel}
N 2220 130 2320 130 {lab=pu_node}
N 2320 130 2320 160 {lab=pu_node}
C {lab_pin.sym} 2220 70 0 0 {name=l158 lab=fall_b_sel}
C {lab_pin.sym} 2180 100 0 0 {name=l159 lab=sel_up}
C {lab_pin.sym} 2280 100 0 0 {name=l160 lab=sel_up_b}
C {lab_pin.sym} 2220 100 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=Mpu_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=Mpu_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 70 2520 70 {lab=up_on}
N 2420 130 2520 130 {lab=pu_node}
N 2520 130 2520 160 {lab=pu_node}
C {lab_pin.sym} 2420 70 0 0 {name=l163 lab=up_on}
C {lab_pin.sym} 2380 100 0 0 {name=l164 lab=drive_on_b}
C {lab_pin.sym} 2480 100 0 0 {name=l165 lab=drive_on}
C {lab_pin.sym} 2420 100 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l167 lab=vdd}
N 1720 160 1920 160 {lab=pu_node}
N 1920 160 2120 160 {lab=pu_node}
N 2120 160 2320 160 {lab=pu_node}
N 2320 160 2520 160 {lab=pu_node}
N 2520 160 2580 160 {lab=pu_node}
T {0.75 um first stage, fanout 3 into the output inverter} 2540 260 0 0 0.15 0.15 {}
T {2.25 um for the pre-driver input inverter (3 to 11 fF) and 8 fF route} 2760 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 110 0 0 {name=Mpu_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 210 0 0 {name=Mpu_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 140 2620 180 {lab=pu_mid}
N 2580 110 2580 210 {lab=pu_node}
C {lab_pin.sym} 2620 160 0 1 {name=l168 lab=pu_mid}
C {lab_pin.sym} 2620 80 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2620 110 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 2620 240 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2620 210 0 1 {name=l172 lab=vss}
T {pub} 1500 360 0 0 0.3 0.3 {}
T {pub and pdb are sized as pu and pd, so both requests of a leg leave at the same time} 2540 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mpub_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=Mpub_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 370 1720 370 {lab=data_b_sel}
N 1620 430 1720 430 {lab=pub_node}
N 1720 430 1720 460 {lab=pub_node}
C {lab_pin.sym} 1620 370 0 0 {name=l173 lab=data_b_sel}
C {lab_pin.sym} 1580 400 0 0 {name=l174 lab=sel_data}
C {lab_pin.sym} 1680 400 0 0 {name=l175 lab=sel_data_b}
C {lab_pin.sym} 1620 400 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1720 400 0 1 {name=l177 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=Mpub_shunt_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 400 0 0 {name=Mpub_shunt_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 370 1920 370 {lab=rise_b_sel}
N 1820 430 1920 430 {lab=pub_node}
N 1920 430 1920 460 {lab=pub_node}
C {lab_pin.sym} 1820 370 0 0 {name=l178 lab=rise_b_sel}
C {lab_pin.sym} 1780 400 0 0 {name=l179 lab=sel_shunt}
C {lab_pin.sym} 1880 400 0 0 {name=l180 lab=sel_shunt_b}
C {lab_pin.sym} 1820 400 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1920 400 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=Mpub_down_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=Mpub_down_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 370 2120 370 {lab=rise_b_sel}
N 2020 430 2120 430 {lab=pub_node}
N 2120 430 2120 460 {lab=pub_node}
C {lab_pin.sym} 2020 370 0 0 {name=l183 lab=rise_b_sel}
C {lab_pin.sym} 1980 400 0 0 {name=l184 lab=sel_down}
C {lab_pin.sym} 2080 400 0 0 {name=l185 lab=sel_down_b}
C {lab_pin.sym} 2020 400 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=Mpub_up_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=Mpub_up_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 370 2320 370 {lab=fall_sel}
N 2220 430 2320 430 {lab=pub_node}
N 2320 430 2320 460 {lab=pub_node}
C {lab_pin.sym} 2220 370 0 0 {name=l188 lab=fall_sel}
C {lab_pin.sym} 2180 400 0 0 {name=l189 lab=sel_up}
C {lab_pin.sym} 2280 400 0 0 {name=l190 lab=sel_up_b}
C {lab_pin.sym} 2220 400 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=Mpub_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=Mpub_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 370 2520 370 {lab=up_on_b}
N 2420 430 2520 430 {lab=pub_node}
N 2520 430 2520 460 {lab=pub_node}
C {lab_pin.sym} 2420 370 0 0 {name=l193 lab=up_on_b}
C {lab_pin.sym} 2380 400 0 0 {name=l194 lab=drive_on_b}
C {lab_pin.sym} 2480 400 0 0 {name=l195 lab=drive_on}
C {lab_pin.sym} 2420 400 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l197 lab=vdd}
N 1720 460 1920 460 {lab=pub_node}
N 1920 460 2120 460 {lab=pub_node}
N 2120 460 2320 460 {lab=pub_node}
N 2320 460 2520 460 {lab=pub_node}
N 2520 460 2580 460 {lab=pub_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 410 0 0 {name=Mpub_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 510 0 0 {name=Mpub_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 440 2620 480 {lab=pub_mid}
N 2580 410 2580 510 {lab=pub_node}
C {lab_pin.sym} 2620 460 0 1 {name=l198 lab=pub_mid}
C {lab_pin.sym} 2620 380 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2620 410 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2620 540 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2620 510 0 1 {name=l202 lab=vss}
T {pd} 1500 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=Mpd_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=Mpd_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 670 1720 670 {lab=data_b_sel}
N 1620 730 1720 730 {lab=pd_node}
N 1720 730 1720 760 {lab=pd_node}
C {lab_pin.sym} 1620 670 0 0 {name=l203 lab=data_b_sel}
C {lab_pin.sym} 1580 700 0 0 {name=l204 lab=sel_data}
C {lab_pin.sym} 1680 700 0 0 {name=l205 lab=sel_data_b}
C {lab_pin.sym} 1620 700 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1720 700 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=Mpd_shunt_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=Mpd_shunt_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 670 1920 670 {lab=fall_sel}
N 1820 730 1920 730 {lab=pd_node}
N 1920 730 1920 760 {lab=pd_node}
C {lab_pin.sym} 1820 670 0 0 {name=l208 lab=fall_sel}
C {lab_pin.sym} 1780 700 0 0 {name=l209 lab=sel_shunt}
C {lab_pin.sym} 1880 700 0 0 {name=l210 lab=sel_shunt_b}
C {lab_pin.sym} 1820 700 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1920 700 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=Mpd_down_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=Mpd_down_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 670 2120 670 {lab=rise_b_sel}
N 2020 730 2120 730 {lab=pd_node}
N 2120 730 2120 760 {lab=pd_node}
C {lab_pin.sym} 2020 670 0 0 {name=l213 lab=rise_b_sel}
C {lab_pin.sym} 1980 700 0 0 {name=l214 lab=sel_down}
C {lab_pin.sym} 2080 700 0 0 {name=l215 lab=sel_down_b}
C {lab_pin.sym} 2020 700 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 2120 700 0 1 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=Mpd_up_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 700 0 0 {name=Mpd_up_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 670 2320 670 {lab=fall_sel}
N 2220 730 2320 730 {lab=pd_node}
N 2320 730 2320 760 {lab=pd_node}
C {lab_pin.sym} 2220 670 0 0 {name=l218 lab=fall_sel}
C {lab_pin.sym} 2180 700 0 0 {name=l219 lab=sel_up}
C {lab_pin.sym} 2280 700 0 0 {name=l220 lab=sel_up_b}
C {lab_pin.sym} 2220 700 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2320 700 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=Mpd_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 700 0 0 {name=Mpd_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 670 2520 670 {lab=down_on}
N 2420 730 2520 730 {lab=pd_node}
N 2520 730 2520 760 {lab=pd_node}
C {lab_pin.sym} 2420 670 0 0 {name=l223 lab=down_on}
C {lab_pin.sym} 2380 700 0 0 {name=l224 lab=drive_on_b}
C {lab_pin.sym} 2480 700 0 0 {name=l225 lab=drive_on}
C {lab_pin.sym} 2420 700 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 2520 700 0 1 {name=l227 lab=vdd}
N 1720 760 1920 760 {lab=pd_node}
N 1920 760 2120 760 {lab=pd_node}
N 2120 760 2320 760 {lab=pd_node}
N 2320 760 2520 760 {lab=pd_node}
N 2520 760 2580 760 {lab=pd_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 710 0 0 {name=Mpd_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 810 0 0 {name=Mpd_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 740 2620 780 {lab=pd_mid}
N 2580 710 2580 810 {lab=pd_node}
C {lab_pin.sym} 2620 760 0 1 {name=l228 lab=pd_mid}
C {lab_pin.sym} 2620 680 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2620 710 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 2620 840 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2620 810 0 1 {name=l232 lab=vss}
T {pdb} 1500 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mpdb_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1000 0 0 {name=Mpdb_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 970 1720 970 {lab=data_sel}
N 1620 1030 1720 1030 {lab=pdb_node}
N 1720 1030 1720 1060 {lab=pdb_node}
C {lab_pin.sym} 1620 970 0 0 {name=l233 lab=data_sel}
C {lab_pin.sym} 1580 1000 0 0 {name=l234 lab=sel_data}
C {lab_pin.sym} 1680 1000 0 0 {name=l235 lab=sel_data_b}
C {lab_pin.sym} 1620 1000 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1720 1000 0 1 {name=l237 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=Mpdb_shunt_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1000 0 0 {name=Mpdb_shunt_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 970 1920 970 {lab=fall_b_sel}
N 1820 1030 1920 1030 {lab=pdb_node}
N 1920 1030 1920 1060 {lab=pdb_node}
C {lab_pin.sym} 1820 970 0 0 {name=l238 lab=fall_b_sel}
C {lab_pin.sym} 1780 1000 0 0 {name=l239 lab=sel_shunt}
C {lab_pin.sym} 1880 1000 0 0 {name=l240 lab=sel_shunt_b}
C {lab_pin.sym} 1820 1000 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1920 1000 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Mpdb_down_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=Mpdb_down_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 970 2120 970 {lab=rise_sel}
N 2020 1030 2120 1030 {lab=pdb_node}
N 2120 1030 2120 1060 {lab=pdb_node}
C {lab_pin.sym} 2020 970 0 0 {name=l243 lab=rise_sel}
C {lab_pin.sym} 1980 1000 0 0 {name=l244 lab=sel_down}
C {lab_pin.sym} 2080 1000 0 0 {name=l245 lab=sel_down_b}
C {lab_pin.sym} 2020 1000 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=Mpdb_up_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=Mpdb_up_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2220 970 2320 970 {lab=fall_b_sel}
N 2220 1030 2320 1030 {lab=pdb_node}
N 2320 1030 2320 1060 {lab=pdb_node}
C {lab_pin.sym} 2220 970 0 0 {name=l248 lab=fall_b_sel}
C {lab_pin.sym} 2180 1000 0 0 {name=l249 lab=sel_up}
C {lab_pin.sym} 2280 1000 0 0 {name=l250 lab=sel_up_b}
C {lab_pin.sym} 2220 1000 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2320 1000 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=Mpdb_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1000 0 0 {name=Mpdb_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 970 2520 970 {lab=down_on_b}
N 2420 1030 2520 1030 {lab=pdb_node}
N 2520 1030 2520 1060 {lab=pdb_node}
C {lab_pin.sym} 2420 970 0 0 {name=l253 lab=down_on_b}
C {lab_pin.sym} 2380 1000 0 0 {name=l254 lab=drive_on_b}
C {lab_pin.sym} 2480 1000 0 0 {name=l255 lab=drive_on}
C {lab_pin.sym} 2420 1000 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 2520 1000 0 1 {name=l257 lab=vdd}
N 1720 1060 1920 1060 {lab=pdb_node}
N 1920 1060 2120 1060 {lab=pdb_node}
N 2120 1060 2320 1060 {lab=pdb_node}
N 2320 1060 2520 1060 {lab=pdb_node}
N 2520 1060 2580 1060 {lab=pdb_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1010 0 0 {name=Mpdb_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1110 0 0 {name=Mpdb_n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 1040 2620 1080 {lab=pdb_mid}
N 2580 1010 2580 1110 {lab=pdb_node}
C {lab_pin.sym} 2620 1060 0 1 {name=l258 lab=pdb_mid}
C {lab_pin.sym} 2620 980 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2620 1010 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 2620 1140 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 2620 1110 0 1 {name=l262 lab=vss}
T {sh} 1500 1220 0 0 0.3 0.3 {}
T {5.1 um for two 11 fF shunt inputs and the 15 fF route to both pads} 2760 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=Msh_shunt_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1300 0 0 {name=Msh_shunt_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1270 1720 1270 {lab=trans_b_sel}
N 1620 1330 1720 1330 {lab=sh_node}
N 1720 1330 1720 1360 {lab=sh_node}
C {lab_pin.sym} 1580 1300 0 0 {name=l264 lab=sel_shunt}
C {lab_pin.sym} 1680 1300 0 0 {name=l265 lab=sel_shunt_b}
C {lab_pin.sym} 1620 1300 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1720 1300 0 1 {name=l267 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=Msh_off_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1300 0 0 {name=Msh_off_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 1270 1920 1270 {lab=shunt_on}
N 1820 1330 1920 1330 {lab=sh_node}
N 1920 1330 1920 1360 {lab=sh_node}
C {lab_pin.sym} 1820 1270 0 0 {name=l268 lab=shunt_on}
C {lab_pin.sym} 1780 1300 0 0 {name=l269 lab=sel_shunt_b}
C {lab_pin.sym} 1880 1300 0 0 {name=l270 lab=sel_shunt}
C {lab_pin.sym} 1820 1300 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1920 1300 0 1 {name=l272 lab=vdd}
N 1720 1360 1920 1360 {lab=sh_node}
N 1920 1360 2580 1360 {lab=sh_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1310 0 0 {name=Msh_pa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1410 0 0 {name=Msh_na l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 1340 2620 1380 {lab=sh_mid}
N 2580 1310 2580 1410 {lab=sh_node}
C {lab_pin.sym} 2620 1440 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 2620 1360 0 1 {name=l273 lab=sh_mid}
C {lab_pin.sym} 2620 1280 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 2620 1310 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2620 1410 0 1 {name=l277 lab=vss}
T {shb} 1500 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mshb_shunt_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=Mshb_shunt_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1570 1720 1570 {lab=trans_sel}
N 1620 1630 1720 1630 {lab=shb_node}
N 1720 1630 1720 1660 {lab=shb_node}
C {lab_pin.sym} 1580 1600 0 0 {name=l279 lab=sel_shunt}
C {lab_pin.sym} 1680 1600 0 0 {name=l280 lab=sel_shunt_b}
C {lab_pin.sym} 1620 1600 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1720 1600 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=Mshb_off_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=Mshb_off_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 1570 1920 1570 {lab=shunt_on_b}
N 1820 1630 1920 1630 {lab=shb_node}
N 1920 1630 1920 1660 {lab=shb_node}
C {lab_pin.sym} 1820 1570 0 0 {name=l283 lab=shunt_on_b}
C {lab_pin.sym} 1780 1600 0 0 {name=l284 lab=sel_shunt_b}
C {lab_pin.sym} 1880 1600 0 0 {name=l285 lab=sel_shunt}
C {lab_pin.sym} 1820 1600 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 1920 1600 0 1 {name=l287 lab=vdd}
N 1720 1660 1920 1660 {lab=shb_node}
N 1920 1660 2580 1660 {lab=shb_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1610 0 0 {name=Mshb_pa l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1780 0 0 {name=Mshb_na l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2580 1610 2580 1660 {lab=shb_node}
N 2620 1640 2620 1710 {lab=shb_mid}
N 2620 1710 2620 1750 {lab=shb_mid}
N 2620 1730 2720 1730 {lab=shb_mid}
N 2720 1730 2720 1750 {lab=shb_mid}
N 2720 1730 2780 1730 {lab=shb_mid}
N 2780 1710 2780 1730 {lab=shb_mid}
C {lab_pin.sym} 2680 1780 0 0 {name=l288 lab=shb_node}
C {lab_pin.sym} 2620 1580 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 2620 1610 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 2720 1780 0 1 {name=l610 lab=vss}
C {lab_pin.sym} 2720 1810 0 1 {name=l611 lab=vss}
T {wire-load estimates, mux nodes} 2960 -90 0 0 0.15 0.15 {}
C {capa.sym} 3000 160 0 0 {name=Cw_pu_node m=1 value=1f}
C {lab_pin.sym} 3000 130 0 0 {name=l293 lab=pu_node}
C {lab_pin.sym} 3000 190 0 0 {name=l294 lab=vss}
C {capa.sym} 3000 460 0 0 {name=Cw_pub_node m=1 value=1f}
C {lab_pin.sym} 3000 430 0 0 {name=l295 lab=pub_node}
C {lab_pin.sym} 3000 490 0 0 {name=l296 lab=vss}
C {capa.sym} 3000 760 0 0 {name=Cw_pd_node m=1 value=1f}
C {lab_pin.sym} 3000 730 0 0 {name=l297 lab=pd_node}
C {lab_pin.sym} 3000 790 0 0 {name=l298 lab=vss}
C {capa.sym} 3000 1060 0 0 {name=Cw_pdb_node m=1 value=1f}
C {lab_pin.sym} 3000 1030 0 0 {name=l299 lab=pdb_node}
C {lab_pin.sym} 3000 1090 0 0 {name=l300 lab=vss}
C {capa.sym} 3000 1360 0 0 {name=Cw_sh_node m=1 value=1f}
C {lab_pin.sym} 3000 1330 0 0 {name=l301 lab=sh_node}
C {lab_pin.sym} 3000 1390 0 0 {name=l302 lab=vss}
C {capa.sym} 3000 1660 0 0 {name=Cw_shb_node m=1 value=1f}
C {lab_pin.sym} 3000 1630 0 0 {name=l303 lab=shb_node}
C {lab_pin.sym} 3000 1690 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2550 160 0 1 {name=l305 lab=pu_node}
C {lab_pin.sym} 2550 460 0 1 {name=l306 lab=pub_node}
C {lab_pin.sym} 2550 760 0 1 {name=l307 lab=pd_node}
C {lab_pin.sym} 2550 1060 0 1 {name=l308 lab=pdb_node}
C {lab_pin.sym} 2550 1360 0 1 {name=l309 lab=sh_node}
C {lab_pin.sym} 2550 1660 0 1 {name=l310 lab=shb_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 110 0 0 {name=Mpu_out_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 210 0 0 {name=Mpu_out_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 160 2780 160 {lab=pu_mid}
N 2820 140 2820 180 {lab=pu}
N 2780 110 2780 210 {lab=pu_mid}
C {lab_pin.sym} 2820 160 0 1 {name=l311 lab=pu}
C {lab_pin.sym} 2820 80 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 2820 110 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 2820 240 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 2820 210 0 1 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 410 0 0 {name=Mpub_out_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 510 0 0 {name=Mpub_out_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 460 2780 460 {lab=pub_mid}
N 2820 440 2820 480 {lab=pub}
N 2780 410 2780 510 {lab=pub_mid}
C {lab_pin.sym} 2820 460 0 1 {name=l316 lab=pub}
C {lab_pin.sym} 2820 380 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 2820 410 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 2820 540 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2820 510 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 710 0 0 {name=Mpd_out_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 810 0 0 {name=Mpd_out_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 760 2780 760 {lab=pd_mid}
N 2820 740 2820 780 {lab=pd}
N 2780 710 2780 810 {lab=pd_mid}
C {lab_pin.sym} 2820 760 0 1 {name=l321 lab=pd}
C {lab_pin.sym} 2820 680 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 2820 710 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 2820 840 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 2820 810 0 1 {name=l325 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1010 0 0 {name=Mpdb_out_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1110 0 0 {name=Mpdb_out_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 1060 2780 1060 {lab=pdb_mid}
N 2820 1040 2820 1080 {lab=pdb}
N 2780 1010 2780 1110 {lab=pdb_mid}
C {lab_pin.sym} 2820 1060 0 1 {name=l326 lab=pdb}
C {lab_pin.sym} 2820 980 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 2820 1010 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 2820 1140 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 2820 1110 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1310 0 0 {name=Msh_out_p l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1410 0 0 {name=Msh_out_n l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 1360 2780 1360 {lab=sh_mid}
N 2820 1340 2820 1380 {lab=sh}
N 2780 1310 2780 1410 {lab=sh_mid}
C {lab_pin.sym} 2820 1360 0 1 {name=l331 lab=sh}
C {lab_pin.sym} 2820 1280 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 2820 1310 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2820 1440 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 2820 1410 0 1 {name=l335 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1610 0 0 {name=Mshb_out_p l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1710 0 0 {name=Mshb_out_n l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2820 1640 2820 1680 {lab=shb}
N 2780 1610 2780 1710 {lab=shb_mid}
C {lab_pin.sym} 2820 1660 0 1 {name=l336 lab=shb}
C {lab_pin.sym} 2820 1580 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 2820 1610 0 1 {name=l338 lab=vdd}
C {lab_pin.sym} 2820 1740 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 2820 1710 0 1 {name=l340 lab=vss}
T {inverter of sh_node, so the shunt turns on with the turn-off of its leg or ahead of it, which only drives vmid} 2540 1530 0 0 0.15 0.15 {}
T {1.2/1.2 um, the NMOS turns the shunt on as fast as the data rows turn the leg off} 2540 1545 0 0 0.12 0.12 {}
T {inverter of shb_node, turn-on at once as in the sh row} 2540 1860 0 0 0.15 0.15 {}
T {2.4/1.2 um, the PMOS turns the shunt on} 2540 1875 0 0 0.12 0.12 {}
