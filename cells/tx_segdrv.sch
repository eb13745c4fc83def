v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {segment logic of s15, drive and off only, on the retimed data lines} -700 -240 0 0 0.4 0.4 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=data}
C {ipin.sym} -700 40 0 0 {name=p2 lab=data_b}
C {ipin.sym} -700 80 0 0 {name=p3 lab=rise}
C {ipin.sym} -700 120 0 0 {name=p4 lab=rise_b}
C {ipin.sym} -700 160 0 0 {name=p5 lab=fall}
C {ipin.sym} -700 200 0 0 {name=p6 lab=fall_b}
C {ipin.sym} -700 240 0 0 {name=p7 lab=trans}
C {ipin.sym} -700 280 0 0 {name=p8 lab=trans_b}
C {ipin.sym} -700 320 0 0 {name=p9 lab=drive}
C {ipin.sym} -700 360 0 0 {name=p10 lab=en}
C {opin.sym} -600 400 0 0 {name=p11 lab=pu}
C {opin.sym} -600 440 0 0 {name=p12 lab=pub}
C {opin.sym} -600 480 0 0 {name=p13 lab=pd}
C {opin.sym} -600 520 0 0 {name=p14 lab=pdb}
C {iopin.sym} -700 560 0 0 {name=p15 lab=vdd}
C {iopin.sym} -700 600 0 0 {name=p16 lab=vss}
T {enable (static, minimum size)} -20 -140 0 0 0.3 0.3 {}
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
T {line inverters} 300 240 0 0 0.3 0.3 {}
T {P 1.0 / N 0.8 um as in tx_segctl, so a data line sees the same load from every cell} 300 262 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 320 0 0 {name=Mdata_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 420 0 0 {name=Mdata_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 350 400 390 {lab=data_sel}
N 360 320 360 420 {lab=data_b}
C {lab_pin.sym} 360 370 0 0 {name=l101 lab=data_b}
C {lab_pin.sym} 400 290 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 400 320 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 400 450 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 400 420 0 1 {name=l105 lab=vss}
N 400 370 460 370 {lab=data_sel}
N 460 370 620 370 {lab=data_sel}
C {capa.sym} 460 400 0 0 {name=Cw_data_sel m=1 value=1f}
C {lab_pin.sym} 460 430 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 370 0 1 {name=l107 lab=data_sel}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 920 0 0 {name=Mdata_b_sel_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1020 0 0 {name=Mdata_b_sel_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 950 400 990 {lab=data_b_sel}
N 360 920 360 1020 {lab=data}
C {lab_pin.sym} 360 970 0 0 {name=l108 lab=data}
C {lab_pin.sym} 400 890 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 400 920 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 400 1050 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 400 1020 0 1 {name=l112 lab=vss}
N 400 970 460 970 {lab=data_b_sel}
N 460 970 620 970 {lab=data_b_sel}
C {capa.sym} 460 1000 0 0 {name=Cw_data_b_sel m=1 value=1f}
C {lab_pin.sym} 460 1030 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 500 970 0 1 {name=l114 lab=data_b_sel}
T {data gates as in tx_segctl. The first inverter of each request (0.25 um PMOS, 0.15 um NMOS of 0.2 um length) delays s15, the late group of the pad-edge stagger. Its PMOS is as weak as its NMOS, so a request is late on both edges and the two pads' s15 legs switch together, which keeps a pull-up on through every transition and the vddtx current whole. The 2.25 um outputs run at fanout 4} 560 -140 0 0 0.3 0.3 {}
T {pub} 500 60 0 0 0.3 0.3 {}
T {each output drives one tx_predrv_trim input inverter (4.3 and 4.55 um) and 8 fF of route} 960 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mpub_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mpub_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 70 720 70 {lab=data_b_sel}
N 620 130 720 130 {lab=pub_node}
N 720 130 720 160 {lab=pub_node}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=data_b_sel}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=drive_on}
C {lab_pin.sym} 680 100 0 0 {name=l19 lab=drive_on_b}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=Mpub_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 130 820 160 {lab=pub_node}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=drive_on}
C {lab_pin.sym} 820 70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=vdd}
N 720 160 820 160 {lab=pub_node}
N 820 160 980 160 {lab=pub_node}
C {lab_pin.sym} 900 160 0 1 {name=l25 lab=pub_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 110 0 0 {name=Mpub_p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 210 0 0 {name=Mpub_n l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 140 1020 180 {lab=pub_mid}
N 980 110 980 210 {lab=pub_node}
C {lab_pin.sym} 1020 160 0 1 {name=l26 lab=pub_mid}
C {lab_pin.sym} 1020 80 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 240 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1020 210 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 110 0 0 {name=Mpub_out_p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 210 0 0 {name=Mpub_out_n l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 160 1180 160 {lab=pub_mid}
N 1220 140 1220 180 {lab=pub}
N 1180 110 1180 210 {lab=pub_mid}
C {lab_pin.sym} 1220 160 0 1 {name=l81 lab=pub}
C {lab_pin.sym} 1220 80 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 110 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 240 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1220 210 0 1 {name=l85 lab=vss}
T {pu} 500 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mpu_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=Mpu_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 370 720 370 {lab=data_sel}
N 620 430 720 430 {lab=pu_node}
N 720 430 720 460 {lab=pu_node}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=drive_on}
C {lab_pin.sym} 680 400 0 0 {name=l33 lab=drive_on_b}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=Mpu_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 460 820 490 {lab=pu_node}
C {lab_pin.sym} 780 520 0 0 {name=l36 lab=drive_on_b}
C {lab_pin.sym} 820 550 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l38 lab=vss}
N 720 460 820 460 {lab=pu_node}
N 820 460 980 460 {lab=pu_node}
C {lab_pin.sym} 900 460 0 1 {name=l39 lab=pu_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 410 0 0 {name=Mpu_p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 510 0 0 {name=Mpu_n l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 440 1020 480 {lab=pu_mid}
N 980 410 980 510 {lab=pu_node}
C {lab_pin.sym} 1020 460 0 1 {name=l40 lab=pu_mid}
C {lab_pin.sym} 1020 380 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 410 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 540 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 510 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 410 0 0 {name=Mpu_out_p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 510 0 0 {name=Mpu_out_n l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 460 1180 460 {lab=pu_mid}
N 1220 440 1220 480 {lab=pu}
N 1180 410 1180 510 {lab=pu_mid}
C {lab_pin.sym} 1220 460 0 1 {name=l86 lab=pu}
C {lab_pin.sym} 1220 380 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 410 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1220 540 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 510 0 1 {name=l90 lab=vss}
T {pdb} 500 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=Mpdb_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=Mpdb_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 670 720 670 {lab=data_sel}
N 620 730 720 730 {lab=pdb_node}
N 720 730 720 760 {lab=pdb_node}
C {lab_pin.sym} 620 670 0 0 {name=l45 lab=data_sel}
C {lab_pin.sym} 580 700 0 0 {name=l46 lab=drive_on}
C {lab_pin.sym} 680 700 0 0 {name=l47 lab=drive_on_b}
C {lab_pin.sym} 620 700 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mpdb_off_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 730 820 760 {lab=pdb_node}
C {lab_pin.sym} 780 700 0 0 {name=l50 lab=drive_on}
C {lab_pin.sym} 820 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 700 0 1 {name=l52 lab=vdd}
N 720 760 820 760 {lab=pdb_node}
N 820 760 980 760 {lab=pdb_node}
C {lab_pin.sym} 900 760 0 1 {name=l53 lab=pdb_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 710 0 0 {name=Mpdb_p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 810 0 0 {name=Mpdb_n l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 740 1020 780 {lab=pdb_mid}
N 980 710 980 810 {lab=pdb_node}
C {lab_pin.sym} 1020 760 0 1 {name=l54 lab=pdb_mid}
C {lab_pin.sym} 1020 680 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 710 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 840 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1020 810 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 710 0 0 {name=Mpdb_out_p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 810 0 0 {name=Mpdb_out_n l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 760 1180 760 {lab=pdb_mid}
N 1220 740 1220 780 {lab=pdb}
N 1180 710 1180 810 {lab=pdb_mid}
C {lab_pin.sym} 1220 760 0 1 {name=l91 lab=pdb}
C {lab_pin.sym} 1220 680 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1220 710 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 840 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1220 810 0 1 {name=l95 lab=vss}
T {pd} 500 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mpd_data_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=Mpd_data_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 970 720 970 {lab=data_b_sel}
N 620 1030 720 1030 {lab=pd_node}
N 720 1030 720 1060 {lab=pd_node}
C {lab_pin.sym} 580 1000 0 0 {name=l60 lab=drive_on}
C {lab_pin.sym} 680 1000 0 0 {name=l61 lab=drive_on_b}
C {lab_pin.sym} 620 1000 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=Mpd_off_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1060 820 1090 {lab=pd_node}
C {lab_pin.sym} 780 1120 0 0 {name=l64 lab=drive_on_b}
C {lab_pin.sym} 820 1150 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 1120 0 1 {name=l66 lab=vss}
N 720 1060 820 1060 {lab=pd_node}
N 820 1060 980 1060 {lab=pd_node}
C {lab_pin.sym} 900 1060 0 1 {name=l67 lab=pd_node}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1010 0 0 {name=Mpd_p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1110 0 0 {name=Mpd_n l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1040 1020 1080 {lab=pd_mid}
N 980 1010 980 1110 {lab=pd_node}
C {lab_pin.sym} 1020 1060 0 1 {name=l68 lab=pd_mid}
C {lab_pin.sym} 1020 980 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1020 1010 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1020 1140 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 1110 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1010 0 0 {name=Mpd_out_p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1110 0 0 {name=Mpd_out_n l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1060 1180 1060 {lab=pd_mid}
N 1220 1040 1220 1080 {lab=pd}
N 1180 1010 1180 1110 {lab=pd_mid}
C {lab_pin.sym} 1220 1060 0 1 {name=l96 lab=pd}
C {lab_pin.sym} 1220 980 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 1010 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1220 1140 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 1110 0 1 {name=l100 lab=vss}
T {wire-load estimates, mux nodes} 1360 -90 0 0 0.15 0.15 {}
C {capa.sym} 1400 160 0 0 {name=Cw_pu_node m=1 value=1f}
C {lab_pin.sym} 1400 130 0 0 {name=l73 lab=pu_node}
C {lab_pin.sym} 1400 190 0 0 {name=l74 lab=vss}
C {capa.sym} 1400 460 0 0 {name=Cw_pub_node m=1 value=1f}
C {lab_pin.sym} 1400 430 0 0 {name=l75 lab=pub_node}
C {lab_pin.sym} 1400 490 0 0 {name=l76 lab=vss}
C {capa.sym} 1400 760 0 0 {name=Cw_pd_node m=1 value=1f}
C {lab_pin.sym} 1400 730 0 0 {name=l77 lab=pd_node}
C {lab_pin.sym} 1400 790 0 0 {name=l78 lab=vss}
C {capa.sym} 1400 1060 0 0 {name=Cw_pdb_node m=1 value=1f}
C {lab_pin.sym} 1400 1030 0 0 {name=l79 lab=pdb_node}
C {lab_pin.sym} 1400 1090 0 0 {name=l80 lab=vss}
T {load-matching inverters} -300 700 0 0 0.3 0.3 {}
T {s15 uses only data and data_b. Five of the other six lines get the same P 1.0 / N 0.8 um inverter, so every line carries six identical inverters and crosses with the others. trans_b has none here, because its sixth is the line inverter of tx_balance's non-transition set. Their outputs carry only their own 1 fF route} -300 722 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 800 0 0 {name=Mrise_load_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 900 0 0 {name=Mrise_load_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 830 -200 870 {lab=rise_load}
N -240 800 -240 900 {lab=rise}
C {lab_pin.sym} -240 850 0 0 {name=l200 lab=rise}
C {lab_pin.sym} -200 770 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -200 800 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} -200 930 0 1 {name=l203 lab=vss}
C {lab_pin.sym} -200 900 0 1 {name=l204 lab=vss}
N -200 850 -140 850 {lab=rise_load}
C {capa.sym} -140 880 0 0 {name=Cw_rise_load m=1 value=1f}
C {lab_pin.sym} -140 910 0 0 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1020 0 0 {name=Mrise_b_load_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1120 0 0 {name=Mrise_b_load_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 1050 -200 1090 {lab=rise_b_load}
N -240 1020 -240 1120 {lab=rise_b}
C {lab_pin.sym} -240 1070 0 0 {name=l206 lab=rise_b}
C {lab_pin.sym} -200 990 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -200 1020 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} -200 1150 0 1 {name=l209 lab=vss}
C {lab_pin.sym} -200 1120 0 1 {name=l210 lab=vss}
N -200 1070 -140 1070 {lab=rise_b_load}
C {capa.sym} -140 1100 0 0 {name=Cw_rise_b_load m=1 value=1f}
C {lab_pin.sym} -140 1130 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1240 0 0 {name=Mfall_load_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1340 0 0 {name=Mfall_load_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 1270 -200 1310 {lab=fall_load}
N -240 1240 -240 1340 {lab=fall}
C {lab_pin.sym} -240 1290 0 0 {name=l212 lab=fall}
C {lab_pin.sym} -200 1210 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -200 1240 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} -200 1370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} -200 1340 0 1 {name=l216 lab=vss}
N -200 1290 -140 1290 {lab=fall_load}
C {capa.sym} -140 1320 0 0 {name=Cw_fall_load m=1 value=1f}
C {lab_pin.sym} -140 1350 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1460 0 0 {name=Mfall_b_load_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1560 0 0 {name=Mfall_b_load_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 1490 -200 1530 {lab=fall_b_load}
N -240 1460 -240 1560 {lab=fall_b}
C {lab_pin.sym} -240 1510 0 0 {name=l218 lab=fall_b}
C {lab_pin.sym} -200 1430 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} -200 1460 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} -200 1590 0 1 {name=l221 lab=vss}
C {lab_pin.sym} -200 1560 0 1 {name=l222 lab=vss}
N -200 1510 -140 1510 {lab=fall_b_load}
C {capa.sym} -140 1540 0 0 {name=Cw_fall_b_load m=1 value=1f}
C {lab_pin.sym} -140 1570 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 1680 0 0 {name=Mtrans_load_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 1780 0 0 {name=Mtrans_load_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 1710 -200 1750 {lab=trans_load}
N -240 1680 -240 1780 {lab=trans}
C {lab_pin.sym} -240 1730 0 0 {name=l224 lab=trans}
C {lab_pin.sym} -200 1650 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -200 1680 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} -200 1810 0 1 {name=l227 lab=vss}
C {lab_pin.sym} -200 1780 0 1 {name=l228 lab=vss}
N -200 1730 -140 1730 {lab=trans_load}
C {capa.sym} -140 1760 0 0 {name=Cw_trans_load m=1 value=1f}
C {lab_pin.sym} -140 1790 0 0 {name=l229 lab=vss}
