v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {q toggles on rising ck, and rst_n low forces q low at once} -520 -640 0 0 0.3 0.3 {}
C {ipin.sym} -520 -400 0 0 {name=p1 lab=ck}
C {ipin.sym} -520 -280 0 0 {name=p2 lab=ckb}
C {ipin.sym} -520 0 0 0 {name=p3 lab=rst_n}
C {opin.sym} 1340 600 0 0 {name=p4 lab=q}
C {opin.sym} 1340 1200 0 0 {name=p5 lab=qb}
C {iopin.sym} -520 -540 0 0 {name=p6 lab=vdd}
C {iopin.sym} -520 -500 0 0 {name=p7 lab=vss}
N -520 -400 -420 -400 {lab=ck}
C {capa.sym} -420 -370 0 0 {name=Cw_ck m=1 value=2f}
C {lab_pin.sym} -420 -340 0 1 {name=l1 lab=vss}
T {wire-load estimate} -410 -385 0 0 0.15 0.15 {}
N -520 -280 -420 -280 {lab=ckb}
C {capa.sym} -420 -250 0 0 {name=Cw_ckb m=1 value=2f}
C {lab_pin.sym} -420 -220 0 1 {name=l2 lab=vss}
T {wire-load estimate} -410 -265 0 0 0.15 0.15 {}
N -520 0 -420 0 {lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MP_rst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MN_rst l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -420 -60 -420 60 {lab=rst_n}
N -380 -30 -380 30 {lab=rst}
N -380 -60 -360 -60 {lab=vdd}
N -360 -60 -360 -90 {lab=vdd}
N -360 -90 -380 -90 {lab=vdd}
C {lab_pin.sym} -360 -90 0 1 {name=l3 lab=vdd}
N -380 60 -360 60 {lab=vss}
N -360 60 -360 90 {lab=vss}
N -360 90 -380 90 {lab=vss}
C {lab_pin.sym} -360 90 0 1 {name=l4 lab=vss}
N -380 0 -280 0 {lab=rst}
C {lab_pin.sym} -280 0 0 1 {name=l5 lab=rst}
T {reset only, minimum size} -440 -150 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 0 0 0 {name=l6 lab=s2x}
N -140 0 -80 0 {lab=s2x}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP_m_ind l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_m_inc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_m_inc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_m_ind l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -110 20 -90 {lab=m_in_p}
N 20 90 20 110 {lab=m_in_n}
N 20 -30 20 30 {lab=m1}
N 20 -140 40 -140 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -170 {lab=vdd}
N 40 -170 20 -170 {lab=vdd}
C {lab_pin.sym} 40 -170 0 1 {name=l7 lab=vdd}
N 20 60 40 60 {lab=vss}
N 20 140 40 140 {lab=vss}
N 40 60 40 170 {lab=vss}
N 40 170 20 170 {lab=vss}
C {lab_pin.sym} 40 170 0 1 {name=l8 lab=vss}
N -20 -140 -80 -140 {lab=s2x}
N -80 -140 -80 140 {lab=s2x}
N -80 140 -20 140 {lab=s2x}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=ck}
C {lab_pin.sym} -20 60 0 0 {name=l10 lab=ckb}
T {master input, FO3} -80 -240 0 0 0.15 0.15 {}
N 20 0 120 0 {lab=m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MP_m_rsta l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MP_m_rstb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN_m_rsta l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MN_m_rstb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -110 220 -90 {lab=m_rst_p}
N 220 -30 220 30 {lab=m2}
N 220 0 360 0 {lab=m2}
N 360 30 360 0 {lab=m2}
N 220 -140 240 -140 {lab=vdd}
N 220 -60 240 -60 {lab=vdd}
N 240 -60 240 -170 {lab=vdd}
N 240 -170 220 -170 {lab=vdd}
C {lab_pin.sym} 240 -170 0 1 {name=l11 lab=vdd}
N 220 60 240 60 {lab=vss}
N 240 60 240 90 {lab=vss}
N 240 90 220 90 {lab=vss}
C {lab_pin.sym} 240 90 0 1 {name=l12 lab=vss}
N 360 60 380 60 {lab=vss}
N 380 60 380 90 {lab=vss}
N 380 90 360 90 {lab=vss}
C {lab_pin.sym} 380 90 0 1 {name=l13 lab=vss}
N 180 -140 120 -140 {lab=m1}
N 120 -140 120 60 {lab=m1}
N 120 60 180 60 {lab=m1}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=rst}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=rst}
T {NOR with rst, drives} 120 -240 0 0 0.15 0.15 {}
T {both slave inputs} 120 -225 0 0 0.15 0.15 {}
N 360 0 520 0 {lab=m2}
C {lab_pin.sym} 480 0 0 1 {name=l16 lab=m2}
C {capa.sym} 440 60 0 0 {name=Cw_m2 m=1 value=1f}
N 440 0 440 30 {lab=m2}
C {lab_pin.sym} 440 90 0 1 {name=l17 lab=vss}
T {wire-load} 420 110 0 0 0.15 0.15 {}
T {estimate} 420 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MP_m_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MP_m_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN_m_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MN_m_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 -110 620 -90 {lab=m_keep_p}
N 620 90 620 110 {lab=m_keep_n}
N 620 -30 620 30 {lab=m1}
N 620 -140 640 -140 {lab=vdd}
N 620 -60 640 -60 {lab=vdd}
N 640 -60 640 -170 {lab=vdd}
N 640 -170 620 -170 {lab=vdd}
C {lab_pin.sym} 640 -170 0 1 {name=l18 lab=vdd}
N 620 60 640 60 {lab=vss}
N 620 140 640 140 {lab=vss}
N 640 60 640 170 {lab=vss}
N 640 170 620 170 {lab=vss}
C {lab_pin.sym} 640 170 0 1 {name=l19 lab=vss}
N 580 -140 520 -140 {lab=m2}
N 520 -140 520 140 {lab=m2}
N 520 140 580 140 {lab=m2}
C {lab_pin.sym} 580 -60 0 0 {name=l20 lab=ckb}
C {lab_pin.sym} 580 60 0 0 {name=l21 lab=ck}
T {keeper, minimum size} 520 -240 0 0 0.15 0.15 {}
N 620 0 700 0 {lab=m1}
N 700 0 700 230 {lab=m1}
N 700 230 90 230 {lab=m1}
N 90 230 90 0 {lab=m1}
N 200 230 200 260 {lab=m1}
C {capa.sym} 200 290 0 0 {name=Cw_m1 m=1 value=1f}
C {lab_pin.sym} 200 320 0 1 {name=l22 lab=vss}
T {wire-load estimate} 210 275 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=m2}
N 780 0 840 0 {lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 0 {name=MP_m_inv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=MN_m_inv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -60 840 60 {lab=m2}
N 880 -30 880 30 {lab=m2b}
N 880 -60 900 -60 {lab=vdd}
N 900 -60 900 -90 {lab=vdd}
N 900 -90 880 -90 {lab=vdd}
C {lab_pin.sym} 900 -90 0 1 {name=l24 lab=vdd}
N 880 60 900 60 {lab=vss}
N 900 60 900 90 {lab=vss}
N 900 90 880 90 {lab=vss}
C {lab_pin.sym} 900 90 0 1 {name=l25 lab=vss}
T {drives the qb slave input only} 800 -150 0 0 0.15 0.15 {}
N 880 0 1000 0 {lab=m2b}
C {lab_pin.sym} 1000 0 0 1 {name=l26 lab=m2b}
C {capa.sym} 940 60 0 0 {name=Cw_m2b m=1 value=1f}
N 940 0 940 30 {lab=m2b}
C {lab_pin.sym} 940 90 0 1 {name=l27 lab=vss}
T {wire-load estimate} 950 110 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 600 0 0 {name=l28 lab=m2}
N -140 600 -80 600 {lab=m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MP_s_ind l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP_s_inc l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN_s_inc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MN_s_ind l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 490 20 510 {lab=s_in_p}
N 20 690 20 710 {lab=s_in_n}
N 20 570 20 630 {lab=s1}
N 20 460 40 460 {lab=vdd}
N 20 540 40 540 {lab=vdd}
N 40 540 40 430 {lab=vdd}
N 40 430 20 430 {lab=vdd}
C {lab_pin.sym} 40 430 0 1 {name=l29 lab=vdd}
N 20 660 40 660 {lab=vss}
N 20 740 40 740 {lab=vss}
N 40 660 40 770 {lab=vss}
N 40 770 20 770 {lab=vss}
C {lab_pin.sym} 40 770 0 1 {name=l30 lab=vss}
N -20 460 -80 460 {lab=m2}
N -80 460 -80 740 {lab=m2}
N -80 740 -20 740 {lab=m2}
C {lab_pin.sym} -20 540 0 0 {name=l31 lab=ckb}
C {lab_pin.sym} -20 660 0 0 {name=l32 lab=ck}
T {slave input, drives} -80 360 0 0 0.15 0.15 {}
T {the q driver} -80 375 0 0 0.15 0.15 {}
N 20 600 180 600 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 480 0 0 {name=MP_s_rst l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 140 510 140 600 {lab=s1}
N 140 480 160 480 {lab=vdd}
N 160 480 160 450 {lab=vdd}
N 160 450 140 450 {lab=vdd}
C {lab_pin.sym} 160 450 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 100 480 0 0 {name=l34 lab=rst_n}
T {sets s1 within 50 ps} 100 395 0 0 0.15 0.15 {}
T {of rst_n falling} 100 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MP_s_fb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MN_s_fb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 540 180 660 {lab=s1}
N 220 570 220 630 {lab=s2}
N 220 540 240 540 {lab=vdd}
N 240 540 240 510 {lab=vdd}
N 240 510 220 510 {lab=vdd}
C {lab_pin.sym} 240 510 0 1 {name=l35 lab=vdd}
N 220 660 240 660 {lab=vss}
N 240 660 240 690 {lab=vss}
N 240 690 220 690 {lab=vss}
C {lab_pin.sym} 240 690 0 1 {name=l36 lab=vss}
T {keeper gate only,} 200 710 0 0 0.15 0.15 {}
T {minimum size} 200 725 0 0 0.15 0.15 {}
N 220 600 380 600 {lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 460 0 0 {name=MP_s_keepd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 540 0 0 {name=MP_s_keepc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=MN_s_keepc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 740 0 0 {name=MN_s_keepd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 490 480 510 {lab=s_keep_p}
N 480 690 480 710 {lab=s_keep_n}
N 480 570 480 630 {lab=s1}
N 480 460 500 460 {lab=vdd}
N 480 540 500 540 {lab=vdd}
N 500 540 500 430 {lab=vdd}
N 500 430 480 430 {lab=vdd}
C {lab_pin.sym} 500 430 0 1 {name=l37 lab=vdd}
N 480 660 500 660 {lab=vss}
N 480 740 500 740 {lab=vss}
N 500 660 500 770 {lab=vss}
N 500 770 480 770 {lab=vss}
C {lab_pin.sym} 500 770 0 1 {name=l38 lab=vss}
N 440 460 380 460 {lab=s2}
N 380 460 380 740 {lab=s2}
N 380 740 440 740 {lab=s2}
C {lab_pin.sym} 440 540 0 0 {name=l39 lab=ck}
C {lab_pin.sym} 440 660 0 0 {name=l40 lab=ckb}
T {keeper, weak so that} 380 360 0 0 0.15 0.15 {}
T {m2 overwrites it} 380 375 0 0 0.15 0.15 {}
N 480 600 560 600 {lab=s1}
N 560 600 560 830 {lab=s1}
N 560 830 100 830 {lab=s1}
N 100 830 100 600 {lab=s1}
C {lab_pin.sym} 400 830 0 0 {name=l41 lab=s1}
N 240 830 240 860 {lab=s1}
C {capa.sym} 240 890 0 0 {name=Cw_s1 m=1 value=1.5f}
C {lab_pin.sym} 240 920 0 1 {name=l42 lab=vss}
T {wire-load estimate} 250 875 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 1200 0 0 {name=l43 lab=m2b}
N -140 1200 -80 1200 {lab=m2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MP_s_inxd l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MP_s_inxc l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MN_s_inxc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MN_s_inxd l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1090 20 1110 {lab=s_inx_p}
N 20 1290 20 1310 {lab=s_inx_n}
N 20 1170 20 1230 {lab=s1x}
N 20 1060 40 1060 {lab=vdd}
N 20 1140 40 1140 {lab=vdd}
N 40 1140 40 1030 {lab=vdd}
N 40 1030 20 1030 {lab=vdd}
C {lab_pin.sym} 40 1030 0 1 {name=l44 lab=vdd}
N 20 1260 40 1260 {lab=vss}
N 20 1340 40 1340 {lab=vss}
N 40 1260 40 1370 {lab=vss}
N 40 1370 20 1370 {lab=vss}
C {lab_pin.sym} 40 1370 0 1 {name=l45 lab=vss}
N -20 1060 -80 1060 {lab=m2b}
N -80 1060 -80 1340 {lab=m2b}
N -80 1340 -20 1340 {lab=m2b}
C {lab_pin.sym} -20 1140 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} -20 1260 0 0 {name=l47 lab=ck}
T {slave input, drives} -80 960 0 0 0.15 0.15 {}
T {the qb driver} -80 975 0 0 0.15 0.15 {}
N 20 1200 180 1200 {lab=s1x}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MN_s_rstx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1290 120 1200 {lab=s1x}
N 120 1320 140 1320 {lab=vss}
N 140 1320 140 1350 {lab=vss}
N 140 1350 120 1350 {lab=vss}
C {lab_pin.sym} 120 1350 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 80 1320 0 0 {name=l49 lab=rst}
T {clears s1x within} 80 1380 0 0 0.15 0.15 {}
T {50 ps of reset} 80 1395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1140 0 0 {name=MP_s_fbx l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1260 0 0 {name=MN_s_fbx l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 1140 180 1260 {lab=s1x}
N 220 1170 220 1230 {lab=s2x}
N 220 1140 240 1140 {lab=vdd}
N 240 1140 240 1110 {lab=vdd}
N 240 1110 220 1110 {lab=vdd}
C {lab_pin.sym} 240 1110 0 1 {name=l50 lab=vdd}
N 220 1260 240 1260 {lab=vss}
N 240 1260 240 1290 {lab=vss}
N 240 1290 220 1290 {lab=vss}
C {lab_pin.sym} 240 1290 0 1 {name=l51 lab=vss}
T {keeper gate and the} 170 1050 0 0 0.15 0.15 {}
T {master input} 170 1065 0 0 0.15 0.15 {}
N 220 1200 380 1200 {lab=s2x}
C {lab_pin.sym} 340 1200 0 1 {name=l52 lab=s2x}
C {capa.sym} 300 1260 0 0 {name=Cw_s2x m=1 value=1f}
N 300 1200 300 1230 {lab=s2x}
C {lab_pin.sym} 300 1290 0 1 {name=l53 lab=vss}
T {wire-load} 280 1310 0 0 0.15 0.15 {}
T {estimate} 280 1325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1060 0 0 {name=MP_s_keepxd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1140 0 0 {name=MP_s_keepxc l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1260 0 0 {name=MN_s_keepxc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1340 0 0 {name=MN_s_keepxd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 480 1090 480 1110 {lab=s_keepx_p}
N 480 1290 480 1310 {lab=s_keepx_n}
N 480 1170 480 1230 {lab=s1x}
N 480 1060 500 1060 {lab=vdd}
N 480 1140 500 1140 {lab=vdd}
N 500 1140 500 1030 {lab=vdd}
N 500 1030 480 1030 {lab=vdd}
C {lab_pin.sym} 500 1030 0 1 {name=l54 lab=vdd}
N 480 1260 500 1260 {lab=vss}
N 480 1340 500 1340 {lab=vss}
N 500 1260 500 1370 {lab=vss}
N 500 1370 480 1370 {lab=vss}
C {lab_pin.sym} 500 1370 0 1 {name=l55 lab=vss}
N 440 1060 380 1060 {lab=s2x}
N 380 1060 380 1340 {lab=s2x}
N 380 1340 440 1340 {lab=s2x}
C {lab_pin.sym} 440 1140 0 0 {name=l56 lab=ck}
C {lab_pin.sym} 440 1260 0 0 {name=l57 lab=ckb}
T {keeper, the same as on the q side} 380 960 0 0 0.15 0.15 {}
N 480 1200 560 1200 {lab=s1x}
N 560 1200 560 1430 {lab=s1x}
N 560 1430 160 1430 {lab=s1x}
N 160 1430 160 1200 {lab=s1x}
C {lab_pin.sym} 400 1430 0 0 {name=l58 lab=s1x}
N 240 1430 240 1460 {lab=s1x}
C {capa.sym} 240 1490 0 0 {name=Cw_s1x m=1 value=1.5f}
C {lab_pin.sym} 240 1520 0 1 {name=l59 lab=vss}
T {wire-load estimate} 250 1475 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=s1}
N 740 600 780 600 {lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 540 0 0 {name=MP_q_drv l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MN_q_drv l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 540 780 660 {lab=s1}
N 820 570 820 630 {lab=q}
N 820 540 840 540 {lab=vdd}
N 840 540 840 510 {lab=vdd}
N 840 510 820 510 {lab=vdd}
C {lab_pin.sym} 840 510 0 1 {name=l61 lab=vdd}
N 820 660 840 660 {lab=vss}
N 840 660 840 690 {lab=vss}
N 840 690 820 690 {lab=vss}
C {lab_pin.sym} 840 690 0 1 {name=l62 lab=vss}
T {next divider and clock} 760 450 0 0 0.15 0.15 {}
T {route at FO2} 760 465 0 0 0.15 0.15 {}
N 820 600 1340 600 {lab=q}
C {capa.sym} 900 660 0 0 {name=Cw_q m=1 value=3f}
N 900 600 900 630 {lab=q}
C {lab_pin.sym} 900 690 0 1 {name=l63 lab=vss}
T {wire-load estimate} 860 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1200 0 0 {name=l64 lab=s1x}
N 740 1200 780 1200 {lab=s1x}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1140 0 0 {name=MP_qb_drv l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1260 0 0 {name=MN_qb_drv l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 1140 780 1260 {lab=s1x}
N 820 1170 820 1230 {lab=qb}
N 820 1140 840 1140 {lab=vdd}
N 840 1140 840 1110 {lab=vdd}
N 840 1110 820 1110 {lab=vdd}
C {lab_pin.sym} 840 1110 0 1 {name=l65 lab=vdd}
N 820 1260 840 1260 {lab=vss}
N 840 1260 840 1290 {lab=vss}
N 840 1290 820 1290 {lab=vss}
C {lab_pin.sym} 840 1290 0 1 {name=l66 lab=vss}
T {the same load as q} 760 1310 0 0 0.15 0.15 {}
N 820 1200 1340 1200 {lab=qb}
C {capa.sym} 900 1260 0 0 {name=Cw_qb m=1 value=3f}
N 900 1200 900 1230 {lab=qb}
C {lab_pin.sym} 900 1290 0 1 {name=l67 lab=vss}
T {wire-load estimate} 860 1310 0 0 0.15 0.15 {}
N 940 600 940 900 {lab=q}
N 940 900 980 900 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MP_q_hold l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 960 0 0 {name=MN_q_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 840 980 960 {lab=q}
N 1020 870 1020 930 {lab=qb}
N 1020 840 1040 840 {lab=vdd}
N 1040 840 1040 810 {lab=vdd}
N 1040 810 1020 810 {lab=vdd}
C {lab_pin.sym} 1040 810 0 1 {name=l68 lab=vdd}
N 1020 960 1040 960 {lab=vss}
N 1040 960 1040 990 {lab=vss}
N 1040 990 1020 990 {lab=vss}
C {lab_pin.sym} 1040 990 0 1 {name=l69 lab=vss}
N 1020 900 1160 900 {lab=qb}
N 1100 900 1100 1200 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 840 0 0 {name=MP_qb_hold l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 960 0 0 {name=MN_qb_hold l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 840 1160 960 {lab=qb}
N 1200 870 1200 930 {lab=q}
N 1200 840 1220 840 {lab=vdd}
N 1220 840 1220 810 {lab=vdd}
N 1220 810 1200 810 {lab=vdd}
C {lab_pin.sym} 1220 810 0 1 {name=l70 lab=vdd}
N 1200 960 1220 960 {lab=vss}
N 1220 960 1220 990 {lab=vss}
N 1220 990 1200 990 {lab=vss}
C {lab_pin.sym} 1220 990 0 1 {name=l71 lab=vss}
N 1200 900 1280 900 {lab=q}
N 1280 900 1280 600 {lab=q}
T {small cross-coupled pair} 1040 1020 0 0 0.15 0.15 {}
T {keeps q and qb aligned} 1040 1035 0 0 0.15 0.15 {}
