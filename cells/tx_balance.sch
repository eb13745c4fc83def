v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_balance: off-pad bleed from vddtx to vss in the bits its line marks, four binary legs} -700 -400 0 0 0.4 0.4 {}
T {One instance a leg set, switched by its line (trans_b for every non-transition bit, trans_steady for a transition after one). Each leg is 2^n copies of one unit (rppd 1 um by 16.9 um in series with a 2 um NMOS), so the steps stay binary at every corner. The unit draws about 0.25 mA at tt (0.1 pC in a 400 ps bit).} -700 -360 0 0 0.25 0.25 {}
T {The path from the class line to a leg gate has the shunt-gate path's stages, a line inverter, a select gate, two inverters, the input inverter, a code select and a two-inverter taper, six inversions, so a leg conducts while its class line is high and in the same window as the shunt gates. Each leg's code select passes the shared arm node only while its code bit is high, so a leg at code 0 never switches. The gates are on vdd, never on vddtx.} -700 -330 0 0 0.25 0.25 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=cls}
C {ipin.sym} -700 40 0 0 {name=p2 lab=b0}
C {ipin.sym} -700 80 0 0 {name=p3 lab=b1}
C {ipin.sym} -700 120 0 0 {name=p4 lab=b2}
C {ipin.sym} -700 160 0 0 {name=p5 lab=b3}
C {iopin.sym} -700 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p7 lab=vddtx}
C {iopin.sym} -700 280 0 0 {name=p8 lab=vss}
T {line inverter, P 1.0 / N 0.8 um as in tx_segctl, so a class line sees the load of a segment line's inverter} -20 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Min_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Min_n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=vss}
N -20 0 -20 100 {lab=cls}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=cls}
N 20 30 20 70 {lab=cls_b}
N 20 50 220 50 {lab=cls_b}
T {select gate tied on, the shunt select of tx_segctl (N 0.3 / P 0.6 um)} 180 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=Msel_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=Msel_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 50 320 50 {lab=cls_b}
N 220 110 320 110 {lab=cls_sel}
C {lab_pin.sym} 180 80 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 80 0 1 {name=l9 lab=vdd}
N 320 110 400 110 {lab=cls_sel}
N 400 110 400 140 {lab=cls_sel}
C {capa.sym} 400 170 0 0 {name=Cw_sel m=1 value=1f}
C {lab_pin.sym} 400 200 0 1 {name=l10 lab=vss}
N 400 110 480 110 {lab=cls_sel}
T {delay stage, 1.2/0.9 um at L = 0.24 um. The long channel and the load of the next stage set the turn-on, and the wide NMOS the turn-off, so that both edges of a leg land within 10 ps of s8's shunt NMOS gate at tt, slow and fast} 480 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=Ma_p l=0.24u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=Ma_n l=0.24u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 520 160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 520 190 0 1 {name=l14 lab=vss}
N 480 60 480 160 {lab=cls_sel}
N 520 90 520 130 {lab=cls_mid}
N 520 110 680 110 {lab=cls_mid}
T {2.4/1.2 um at L = 0.26 um for the rest of the shunt path's delay, into the input inverter} 680 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mb_p l=0.26u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=Mb_n l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 720 190 0 1 {name=l18 lab=vss}
N 680 60 680 160 {lab=cls_mid}
N 720 90 720 130 {lab=cls_req}
N 720 110 880 110 {lab=cls_req}
T {input inverter, 6.8/3.4 um into the code selects and the route. Each select that is on adds its leg's stage a to the arm node (by estimate 20 to 50 fF from code 0 to 15), and this stage is strong so that a leg's turn-on moves by about 10 ps between codes 8 and 15} 880 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 60 0 0 {name=Mc_p l=0.13u w=6.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=Mc_n l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 920 160 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 920 190 0 1 {name=l22 lab=vss}
N 880 60 880 160 {lab=cls_req}
N 920 90 920 130 {lab=arm}
N 920 110 1100 110 {lab=arm}
N 1100 110 1100 140 {lab=arm}
C {capa.sym} 1100 170 0 0 {name=Cw_arm m=1 value=8f}
C {lab_pin.sym} 1100 200 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1100 110 0 1 {name=l24 lab=arm}
T {wire-load estimate, the route from the input chain along the four legs' code selects (about 30 um)} 1060 220 0 0 0.15 0.15 {}
T {leg 0, 1 unit, about 0.25 mA at tt} -20 290 0 0 0.3 0.3 {}
T {code bit inverter, static, minimum size, for the code select's PMOS and the hold} -300 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 380 0 0 {name=Mleg0_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 480 0 0 {name=Mleg0_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 350 0 1 {name=l000 lab=vdd}
C {lab_pin.sym} -220 380 0 1 {name=l001 lab=vdd}
C {lab_pin.sym} -220 480 0 1 {name=l002 lab=vss}
C {lab_pin.sym} -220 510 0 1 {name=l003 lab=vss}
N -260 380 -260 480 {lab=b0}
C {lab_pin.sym} -260 430 0 0 {name=l004 lab=b0}
N -220 410 -220 450 {lab=leg0_code_b}
N -220 430 -120 430 {lab=leg0_code_b}
N -120 430 -120 620 {lab=leg0_code_b}
N -120 620 260 620 {lab=leg0_code_b}
N 260 620 260 480 {lab=leg0_code_b}
N 260 620 380 620 {lab=leg0_code_b}
N 380 620 380 560 {lab=leg0_code_b}
T {code select, the pre-drivers' N 0.3 / P 0.45 um a unit, passes arm while b0 is high} 60 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=Mleg0_sel_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 1 {name=Mleg0_sel_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 480 0 0 {name=l005 lab=b0}
C {lab_pin.sym} 120 480 0 1 {name=l006 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l007 lab=vdd}
N 60 510 220 510 {lab=arm}
C {lab_pin.sym} 60 510 0 0 {name=l008 lab=arm}
N 120 450 420 450 {lab=leg0_sel}
N 420 450 580 450 {lab=leg0_sel}
T {holds the leg off while b0 is low, minimum size, a static level} 440 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=Mleg0_hold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 450 420 530 {lab=leg0_sel}
C {lab_pin.sym} 420 560 0 1 {name=l009 lab=vss}
C {lab_pin.sym} 420 590 0 1 {name=l010 lab=vss}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mleg0_a_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mleg0_a_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l011 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l012 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l013 lab=vss}
C {lab_pin.sym} 620 530 0 1 {name=l014 lab=vss}
N 580 400 580 500 {lab=leg0_sel}
N 620 430 620 470 {lab=leg0_a}
N 620 450 780 450 {lab=leg0_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mleg0_drive_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mleg0_drive_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l015 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l016 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l017 lab=vss}
C {lab_pin.sym} 820 530 0 1 {name=l018 lab=vss}
N 780 400 780 500 {lab=leg0_a}
N 820 430 820 470 {lab=gate0}
N 820 450 1060 450 {lab=gate0}
N 960 450 960 480 {lab=gate0}
C {capa.sym} 960 510 0 0 {name=Cw_gate0 m=1 value=1f}
C {lab_pin.sym} 960 540 0 1 {name=l019 lab=vss}
T {wire-load estimates, the route from the last stage to the leg, 1 to 4 fF with the leg's width} 900 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 360 0 0 {name=Rleg0 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 330 0 1 {name=l020 lab=vddtx}
T {1 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 330 0 0 0.15 0.15 {}
N 1100 390 1100 420 {lab=leg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 450 0 0 {name=Mleg0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l021 lab=vss}
C {lab_pin.sym} 1100 480 0 1 {name=l022 lab=vss}
T {1 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 460 0 0 0.15 0.15 {}
T {leg 1, 2 units, about 0.5 mA at tt} -20 740 0 0 0.3 0.3 {}
T {code bit inverter, static, minimum size, for the code select's PMOS and the hold} -300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 830 0 0 {name=Mleg1_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 930 0 0 {name=Mleg1_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 800 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} -220 830 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -220 930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -220 960 0 1 {name=l103 lab=vss}
N -260 830 -260 930 {lab=b1}
C {lab_pin.sym} -260 880 0 0 {name=l104 lab=b1}
N -220 860 -220 900 {lab=leg1_code_b}
N -220 880 -120 880 {lab=leg1_code_b}
N -120 880 -120 1070 {lab=leg1_code_b}
N -120 1070 260 1070 {lab=leg1_code_b}
N 260 1070 260 930 {lab=leg1_code_b}
N 260 1070 380 1070 {lab=leg1_code_b}
N 380 1070 380 1010 {lab=leg1_code_b}
T {code select, the pre-drivers' N 0.3 / P 0.45 um a unit, passes arm while b1 is high} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 930 0 0 {name=Mleg1_sel_n l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 930 0 1 {name=Mleg1_sel_p l=0.13u w=0.45u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 930 0 0 {name=l105 lab=b1}
C {lab_pin.sym} 120 930 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 220 930 0 0 {name=l107 lab=vdd}
N 60 960 220 960 {lab=arm}
C {lab_pin.sym} 60 960 0 0 {name=l108 lab=arm}
N 120 900 420 900 {lab=leg1_sel}
N 420 900 580 900 {lab=leg1_sel}
T {holds the leg off while b1 is low, minimum size, a static level} 440 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1010 0 0 {name=Mleg1_hold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 900 420 980 {lab=leg1_sel}
C {lab_pin.sym} 420 1010 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 420 1040 0 1 {name=l110 lab=vss}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=Mleg1_a_p l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=Mleg1_a_n l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 620 850 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 620 950 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 620 980 0 1 {name=l114 lab=vss}
N 580 850 580 950 {lab=leg1_sel}
N 620 880 620 920 {lab=leg1_a}
N 620 900 780 900 {lab=leg1_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=Mleg1_drive_p l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=Mleg1_drive_n l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 820 850 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 820 950 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 820 980 0 1 {name=l118 lab=vss}
N 780 850 780 950 {lab=leg1_a}
N 820 880 820 920 {lab=gate1}
N 820 900 1060 900 {lab=gate1}
N 960 900 960 930 {lab=gate1}
C {capa.sym} 960 960 0 0 {name=Cw_gate1 m=1 value=1f}
C {lab_pin.sym} 960 990 0 1 {name=l119 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 810 0 0 {name=Rleg1 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1100 780 0 1 {name=l120 lab=vddtx}
T {2 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 780 0 0 0.15 0.15 {}
N 1100 840 1100 870 {lab=leg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=Mleg1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 900 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1100 930 0 1 {name=l122 lab=vss}
T {2 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 910 0 0 0.15 0.15 {}
T {leg 2, 4 units, about 1 mA at tt} -20 1190 0 0 0.3 0.3 {}
T {code bit inverter, static, minimum size, for the code select's PMOS and the hold} -300 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1280 0 0 {name=Mleg2_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1380 0 0 {name=Mleg2_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1250 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} -220 1280 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -220 1380 0 1 {name=l202 lab=vss}
C {lab_pin.sym} -220 1410 0 1 {name=l203 lab=vss}
N -260 1280 -260 1380 {lab=b2}
C {lab_pin.sym} -260 1330 0 0 {name=l204 lab=b2}
N -220 1310 -220 1350 {lab=leg2_code_b}
N -220 1330 -120 1330 {lab=leg2_code_b}
N -120 1330 -120 1520 {lab=leg2_code_b}
N -120 1520 260 1520 {lab=leg2_code_b}
N 260 1520 260 1380 {lab=leg2_code_b}
N 260 1520 380 1520 {lab=leg2_code_b}
N 380 1520 380 1460 {lab=leg2_code_b}
T {code select, the pre-drivers' N 0.3 / P 0.45 um a unit, passes arm while b2 is high} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1380 0 0 {name=Mleg2_sel_n l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1380 0 1 {name=Mleg2_sel_p l=0.13u w=0.45u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1380 0 0 {name=l205 lab=b2}
C {lab_pin.sym} 120 1380 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 220 1380 0 0 {name=l207 lab=vdd}
N 60 1410 220 1410 {lab=arm}
C {lab_pin.sym} 60 1410 0 0 {name=l208 lab=arm}
N 120 1350 420 1350 {lab=leg2_sel}
N 420 1350 580 1350 {lab=leg2_sel}
T {holds the leg off while b2 is low, minimum size, a static level} 440 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1460 0 0 {name=Mleg2_hold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1350 420 1430 {lab=leg2_sel}
C {lab_pin.sym} 420 1460 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 420 1490 0 1 {name=l210 lab=vss}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mleg2_a_p l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=Mleg2_a_n l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 620 1300 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 620 1400 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 620 1430 0 1 {name=l214 lab=vss}
N 580 1300 580 1400 {lab=leg2_sel}
N 620 1330 620 1370 {lab=leg2_a}
N 620 1350 780 1350 {lab=leg2_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=Mleg2_drive_p l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mleg2_drive_n l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 820 1400 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 820 1430 0 1 {name=l218 lab=vss}
N 780 1300 780 1400 {lab=leg2_a}
N 820 1330 820 1370 {lab=gate2}
N 820 1350 1060 1350 {lab=gate2}
N 960 1350 960 1380 {lab=gate2}
C {capa.sym} 960 1410 0 0 {name=Cw_gate2 m=1 value=2f}
C {lab_pin.sym} 960 1440 0 1 {name=l219 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 1260 0 0 {name=Rleg2 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1100 1230 0 1 {name=l220 lab=vddtx}
T {4 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 1230 0 0 0.15 0.15 {}
N 1100 1290 1100 1320 {lab=leg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1350 0 0 {name=Mleg2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1350 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1100 1380 0 1 {name=l222 lab=vss}
T {4 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 1360 0 0 0.15 0.15 {}
T {leg 3, 8 units, about 2 mA at tt} -20 1640 0 0 0.3 0.3 {}
T {code bit inverter, static, minimum size, for the code select's PMOS and the hold} -300 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1730 0 0 {name=Mleg3_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1830 0 0 {name=Mleg3_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1700 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} -220 1730 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -220 1830 0 1 {name=l302 lab=vss}
C {lab_pin.sym} -220 1860 0 1 {name=l303 lab=vss}
N -260 1730 -260 1830 {lab=b3}
C {lab_pin.sym} -260 1780 0 0 {name=l304 lab=b3}
N -220 1760 -220 1800 {lab=leg3_code_b}
N -220 1780 -120 1780 {lab=leg3_code_b}
N -120 1780 -120 1970 {lab=leg3_code_b}
N -120 1970 260 1970 {lab=leg3_code_b}
N 260 1970 260 1830 {lab=leg3_code_b}
N 260 1970 380 1970 {lab=leg3_code_b}
N 380 1970 380 1910 {lab=leg3_code_b}
T {code select, the pre-drivers' N 0.3 / P 0.45 um a unit, passes arm while b3 is high} 60 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1830 0 0 {name=Mleg3_sel_n l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1830 0 1 {name=Mleg3_sel_p l=0.13u w=0.45u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1830 0 0 {name=l305 lab=b3}
C {lab_pin.sym} 120 1830 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 220 1830 0 0 {name=l307 lab=vdd}
N 60 1860 220 1860 {lab=arm}
C {lab_pin.sym} 60 1860 0 0 {name=l308 lab=arm}
N 120 1800 420 1800 {lab=leg3_sel}
N 420 1800 580 1800 {lab=leg3_sel}
T {holds the leg off while b3 is low, minimum size, a static level} 440 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1910 0 0 {name=Mleg3_hold l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 1800 420 1880 {lab=leg3_sel}
C {lab_pin.sym} 420 1910 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 420 1940 0 1 {name=l310 lab=vss}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1750 0 0 {name=Mleg3_a_p l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1850 0 0 {name=Mleg3_a_n l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 620 1750 0 1 {name=l312 lab=vdd}
C {lab_pin.sym} 620 1850 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 620 1880 0 1 {name=l314 lab=vss}
N 580 1750 580 1850 {lab=leg3_sel}
N 620 1780 620 1820 {lab=leg3_a}
N 620 1800 780 1800 {lab=leg3_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=Mleg3_drive_p l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1850 0 0 {name=Mleg3_drive_n l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1720 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 820 1750 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 820 1850 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l318 lab=vss}
N 780 1750 780 1850 {lab=leg3_a}
N 820 1780 820 1820 {lab=gate3}
N 820 1800 1060 1800 {lab=gate3}
N 960 1800 960 1830 {lab=gate3}
C {capa.sym} 960 1860 0 0 {name=Cw_gate3 m=1 value=4f}
C {lab_pin.sym} 960 1890 0 1 {name=l319 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 1710 0 0 {name=Rleg3 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1100 1680 0 1 {name=l320 lab=vddtx}
T {8 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 1680 0 0 0.15 0.15 {}
N 1100 1740 1100 1770 {lab=leg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=Mleg3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1800 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1100 1830 0 1 {name=l322 lab=vss}
T {8 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 1810 0 0 0.15 0.15 {}
