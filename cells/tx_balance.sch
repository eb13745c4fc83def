v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_balance: off-pad bleed from vddtx to vss in the bits of one class, four binary legs} -700 -400 0 0 0.4 0.4 {}
T {One instance a class, switched by its class line. Each leg is 2^n copies of one unit (rppd 1 um by 16.9 um in series with a 2 um NMOS), so the steps stay binary at every corner. The unit draws about 0.25 mA at tt (0.1 pC in a 400 ps bit).} -700 -360 0 0 0.25 0.25 {}
T {The path from the class line to a leg gate has the shunt-gate path's stages, a line inverter, a select gate, two inverters, a code stage, a select gate and a two-inverter taper, six inversions, so a leg conducts while its class line is high and in the same window as the shunt gates. The gates are on vdd, never on vddtx.} -700 -330 0 0 0.25 0.25 {}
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
T {delay stage, 1.2/0.5 um at L = 0.26 um. With the next stage at L = 0.2 um the legs turn on with the shunt gates at tt, slow and fast (3 to 9 ps ahead), and the narrow NMOS keeps the turn-off within 30 ps of the turn-on} 480 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=Ma_p l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=Ma_n l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 520 160 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 520 190 0 1 {name=l14 lab=vss}
N 480 60 480 160 {lab=cls_sel}
N 520 90 520 130 {lab=cls_mid}
N 520 110 680 110 {lab=cls_mid}
T {3.4/1.7 um as the shunt row's output, at L = 0.2 um for the rest of the shunt path's delay, into the 15 units of code stage (13.5 um of gate) and the route} 680 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mb_p l=0.2u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=Mb_n l=0.2u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 720 160 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 720 190 0 1 {name=l18 lab=vss}
N 680 60 680 160 {lab=cls_mid}
N 720 90 720 130 {lab=arm}
N 720 110 900 110 {lab=arm}
N 900 110 900 140 {lab=arm}
C {capa.sym} 900 170 0 0 {name=Cw_arm m=1 value=8f}
C {lab_pin.sym} 900 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 900 110 0 1 {name=l20 lab=arm}
T {wire-load estimate, the route from the input chain along the four legs (about 30 um)} 860 220 0 0 0.15 0.15 {}
T {leg 0, 1 unit, about 0.25 mA at tt} -20 290 0 0 0.3 0.3 {}
T {code stage, NOR2 of arm and the inverted code bit, P 0.6 / N 0.3 um a unit, arm next to the output} -20 330 0 0 0.15 0.15 {}
T {code bit inverter, static, minimum size} -300 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 380 0 0 {name=Mleg0_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 480 0 0 {name=Mleg0_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 350 0 1 {name=l026 lab=vdd}
C {lab_pin.sym} -220 380 0 1 {name=l027 lab=vdd}
C {lab_pin.sym} -220 480 0 1 {name=l028 lab=vss}
C {lab_pin.sym} -220 510 0 1 {name=l029 lab=vss}
N -260 380 -260 480 {lab=b0}
C {lab_pin.sym} -260 430 0 0 {name=l030 lab=b0}
N -220 410 -220 450 {lab=leg0_code_b}
N -220 430 -120 430 {lab=leg0_code_b}
N -120 430 -120 400 {lab=leg0_code_b}
N -120 400 -20 400 {lab=leg0_code_b}
N -120 430 -120 640 {lab=leg0_code_b}
N -120 640 100 640 {lab=leg0_code_b}
N 100 640 100 560 {lab=leg0_code_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mleg0_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l000 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l001 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 470 0 0 {name=Mleg0_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l002 lab=vdd}
N 20 430 20 440 {lab=leg0_stack}
N 20 500 20 530 {lab=leg0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mleg0_na l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l004 lab=vss}
C {lab_pin.sym} 20 590 0 1 {name=l005 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 560 0 0 {name=Mleg0_nb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 560 0 1 {name=l006 lab=vss}
C {lab_pin.sym} 140 590 0 1 {name=l003 lab=vss}
N 20 530 140 530 {lab=leg0_b}
N -20 470 -20 560 {lab=arm}
C {lab_pin.sym} -20 515 0 0 {name=l007 lab=arm}
N 140 530 220 530 {lab=leg0_b}
N 220 530 220 450 {lab=leg0_b}
N 220 450 320 450 {lab=leg0_b}
T {select gate tied on, the code select of the pre-drivers, N 0.3 / P 0.45 um a unit} 280 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=Mleg0_sel_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=Mleg0_sel_p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 450 420 450 {lab=leg0_b}
N 320 510 420 510 {lab=leg0_sel}
C {lab_pin.sym} 280 480 0 0 {name=l010 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l011 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l012 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l013 lab=vdd}
N 420 510 580 510 {lab=leg0_sel}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 460 0 0 {name=Mleg0_a_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 560 0 0 {name=Mleg0_a_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l014 lab=vdd}
C {lab_pin.sym} 620 460 0 1 {name=l015 lab=vdd}
C {lab_pin.sym} 620 560 0 1 {name=l016 lab=vss}
C {lab_pin.sym} 620 590 0 1 {name=l017 lab=vss}
N 580 460 580 560 {lab=leg0_sel}
N 620 490 620 530 {lab=leg0_a}
N 620 510 780 510 {lab=leg0_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=Mleg0_drive_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=Mleg0_drive_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l018 lab=vdd}
C {lab_pin.sym} 820 460 0 1 {name=l019 lab=vdd}
C {lab_pin.sym} 820 560 0 1 {name=l020 lab=vss}
C {lab_pin.sym} 820 590 0 1 {name=l021 lab=vss}
N 780 460 780 560 {lab=leg0_a}
N 820 490 820 530 {lab=gate0}
N 820 510 960 510 {lab=gate0}
N 960 510 960 540 {lab=gate0}
C {capa.sym} 960 570 0 0 {name=Cw_gate0 m=1 value=1f}
C {lab_pin.sym} 960 600 0 1 {name=l022 lab=vss}
N 960 510 1060 510 {lab=gate0}
C {sg13g2_pr/rppd.sym} 1100 420 0 0 {name=Rleg0 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 390 0 1 {name=l023 lab=vddtx}
T {1 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 390 0 0 0.15 0.15 {}
N 1100 450 1100 480 {lab=leg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 510 0 0 {name=Mleg0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l024 lab=vss}
C {lab_pin.sym} 1100 540 0 1 {name=l025 lab=vss}
T {1 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 520 0 0 0.15 0.15 {}
T {wire-load estimates, the route from the last stage to the leg, 1 to 4 fF with the leg's width} 900 620 0 0 0.15 0.15 {}
T {leg 1, 2 units, about 0.5 mA at tt} -20 740 0 0 0.3 0.3 {}
T {code stage, NOR2 of arm and the inverted code bit, P 0.6 / N 0.3 um a unit, arm next to the output} -20 780 0 0 0.15 0.15 {}
T {code bit inverter, static, minimum size} -300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 830 0 0 {name=Mleg1_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 930 0 0 {name=Mleg1_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 800 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -220 830 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -220 930 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -220 960 0 1 {name=l129 lab=vss}
N -260 830 -260 930 {lab=b1}
C {lab_pin.sym} -260 880 0 0 {name=l130 lab=b1}
N -220 860 -220 900 {lab=leg1_code_b}
N -220 880 -120 880 {lab=leg1_code_b}
N -120 880 -120 850 {lab=leg1_code_b}
N -120 850 -20 850 {lab=leg1_code_b}
N -120 880 -120 1090 {lab=leg1_code_b}
N -120 1090 100 1090 {lab=leg1_code_b}
N 100 1090 100 1010 {lab=leg1_code_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mleg1_pb l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mleg1_pa l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l102 lab=vdd}
N 20 880 20 890 {lab=leg1_stack}
N 20 950 20 980 {lab=leg1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1010 0 0 {name=Mleg1_na l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1010 0 0 {name=Mleg1_nb l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1010 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 140 1040 0 1 {name=l103 lab=vss}
N 20 980 140 980 {lab=leg1_b}
N -20 920 -20 1010 {lab=arm}
C {lab_pin.sym} -20 965 0 0 {name=l107 lab=arm}
N 140 980 220 980 {lab=leg1_b}
N 220 980 220 900 {lab=leg1_b}
N 220 900 320 900 {lab=leg1_b}
T {select gate tied on, the code select of the pre-drivers, N 0.3 / P 0.45 um a unit} 280 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 930 0 0 {name=Mleg1_sel_n l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 930 0 0 {name=Mleg1_sel_p l=0.13u w=0.45u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
N 320 900 420 900 {lab=leg1_b}
N 320 960 420 960 {lab=leg1_sel}
C {lab_pin.sym} 280 930 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 380 930 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l113 lab=vdd}
N 420 960 580 960 {lab=leg1_sel}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 910 0 0 {name=Mleg1_a_p l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1010 0 0 {name=Mleg1_a_n l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 880 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 620 910 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 620 1010 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l117 lab=vss}
N 580 910 580 1010 {lab=leg1_sel}
N 620 940 620 980 {lab=leg1_a}
N 620 960 780 960 {lab=leg1_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 910 0 0 {name=Mleg1_drive_p l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1010 0 0 {name=Mleg1_drive_n l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 880 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 820 910 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 820 1010 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l121 lab=vss}
N 780 910 780 1010 {lab=leg1_a}
N 820 940 820 980 {lab=gate1}
N 820 960 960 960 {lab=gate1}
N 960 960 960 990 {lab=gate1}
C {capa.sym} 960 1020 0 0 {name=Cw_gate1 m=1 value=1f}
C {lab_pin.sym} 960 1050 0 1 {name=l122 lab=vss}
N 960 960 1060 960 {lab=gate1}
C {sg13g2_pr/rppd.sym} 1100 870 0 0 {name=Rleg1 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1100 840 0 1 {name=l123 lab=vddtx}
T {2 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 840 0 0 0.15 0.15 {}
N 1100 900 1100 930 {lab=leg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=Mleg1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 960 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1100 990 0 1 {name=l125 lab=vss}
T {2 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 970 0 0 0.15 0.15 {}
T {leg 2, 4 units, about 1 mA at tt} -20 1190 0 0 0.3 0.3 {}
T {code stage, NOR2 of arm and the inverted code bit, P 0.6 / N 0.3 um a unit, arm next to the output} -20 1230 0 0 0.15 0.15 {}
T {code bit inverter, static, minimum size} -300 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1280 0 0 {name=Mleg2_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1380 0 0 {name=Mleg2_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1250 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} -220 1280 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} -220 1380 0 1 {name=l228 lab=vss}
C {lab_pin.sym} -220 1410 0 1 {name=l229 lab=vss}
N -260 1280 -260 1380 {lab=b2}
C {lab_pin.sym} -260 1330 0 0 {name=l230 lab=b2}
N -220 1310 -220 1350 {lab=leg2_code_b}
N -220 1330 -120 1330 {lab=leg2_code_b}
N -120 1330 -120 1300 {lab=leg2_code_b}
N -120 1300 -20 1300 {lab=leg2_code_b}
N -120 1330 -120 1540 {lab=leg2_code_b}
N -120 1540 100 1540 {lab=leg2_code_b}
N 100 1540 100 1460 {lab=leg2_code_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mleg2_pb l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l201 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1370 0 0 {name=Mleg2_pa l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l202 lab=vdd}
N 20 1330 20 1340 {lab=leg2_stack}
N 20 1400 20 1430 {lab=leg2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=Mleg2_na l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1460 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 20 1490 0 1 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1460 0 0 {name=Mleg2_nb l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1460 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 140 1490 0 1 {name=l203 lab=vss}
N 20 1430 140 1430 {lab=leg2_b}
N -20 1370 -20 1460 {lab=arm}
C {lab_pin.sym} -20 1415 0 0 {name=l207 lab=arm}
N 140 1430 220 1430 {lab=leg2_b}
N 220 1430 220 1350 {lab=leg2_b}
N 220 1350 320 1350 {lab=leg2_b}
T {select gate tied on, the code select of the pre-drivers, N 0.3 / P 0.45 um a unit} 280 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1380 0 0 {name=Mleg2_sel_n l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1380 0 0 {name=Mleg2_sel_p l=0.13u w=0.45u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 320 1350 420 1350 {lab=leg2_b}
N 320 1410 420 1410 {lab=leg2_sel}
C {lab_pin.sym} 280 1380 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 320 1380 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 380 1380 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 420 1380 0 1 {name=l213 lab=vdd}
N 420 1410 580 1410 {lab=leg2_sel}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1360 0 0 {name=Mleg2_a_p l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1460 0 0 {name=Mleg2_a_n l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1330 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 620 1360 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 620 1460 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 620 1490 0 1 {name=l217 lab=vss}
N 580 1360 580 1460 {lab=leg2_sel}
N 620 1390 620 1430 {lab=leg2_a}
N 620 1410 780 1410 {lab=leg2_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1360 0 0 {name=Mleg2_drive_p l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1460 0 0 {name=Mleg2_drive_n l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 820 1360 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 820 1460 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 820 1490 0 1 {name=l221 lab=vss}
N 780 1360 780 1460 {lab=leg2_a}
N 820 1390 820 1430 {lab=gate2}
N 820 1410 960 1410 {lab=gate2}
N 960 1410 960 1440 {lab=gate2}
C {capa.sym} 960 1470 0 0 {name=Cw_gate2 m=1 value=2f}
C {lab_pin.sym} 960 1500 0 1 {name=l222 lab=vss}
N 960 1410 1060 1410 {lab=gate2}
C {sg13g2_pr/rppd.sym} 1100 1320 0 0 {name=Rleg2 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1100 1290 0 1 {name=l223 lab=vddtx}
T {4 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 1290 0 0 0.15 0.15 {}
N 1100 1350 1100 1380 {lab=leg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1410 0 0 {name=Mleg2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1100 1440 0 1 {name=l225 lab=vss}
T {4 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 1420 0 0 0.15 0.15 {}
T {leg 3, 8 units, about 2 mA at tt} -20 1640 0 0 0.3 0.3 {}
T {code stage, NOR2 of arm and the inverted code bit, P 0.6 / N 0.3 um a unit, arm next to the output} -20 1680 0 0 0.15 0.15 {}
T {code bit inverter, static, minimum size} -300 1680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1730 0 0 {name=Mleg3_code_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1830 0 0 {name=Mleg3_code_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1700 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} -220 1730 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} -220 1830 0 1 {name=l328 lab=vss}
C {lab_pin.sym} -220 1860 0 1 {name=l329 lab=vss}
N -260 1730 -260 1830 {lab=b3}
C {lab_pin.sym} -260 1780 0 0 {name=l330 lab=b3}
N -220 1760 -220 1800 {lab=leg3_code_b}
N -220 1780 -120 1780 {lab=leg3_code_b}
N -120 1780 -120 1750 {lab=leg3_code_b}
N -120 1750 -20 1750 {lab=leg3_code_b}
N -120 1780 -120 1990 {lab=leg3_code_b}
N -120 1990 100 1990 {lab=leg3_code_b}
N 100 1990 100 1910 {lab=leg3_code_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=Mleg3_pb l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 20 1750 0 1 {name=l301 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Mleg3_pa l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l302 lab=vdd}
N 20 1780 20 1790 {lab=leg3_stack}
N 20 1850 20 1880 {lab=leg3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1910 0 0 {name=Mleg3_na l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 20 1940 0 1 {name=l305 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1910 0 0 {name=Mleg3_nb l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1910 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 140 1940 0 1 {name=l303 lab=vss}
N 20 1880 140 1880 {lab=leg3_b}
N -20 1820 -20 1910 {lab=arm}
C {lab_pin.sym} -20 1865 0 0 {name=l307 lab=arm}
N 140 1880 220 1880 {lab=leg3_b}
N 220 1880 220 1800 {lab=leg3_b}
N 220 1800 320 1800 {lab=leg3_b}
T {select gate tied on, the code select of the pre-drivers, N 0.3 / P 0.45 um a unit} 280 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1830 0 0 {name=Mleg3_sel_n l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1830 0 0 {name=Mleg3_sel_p l=0.13u w=0.45u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
N 320 1800 420 1800 {lab=leg3_b}
N 320 1860 420 1860 {lab=leg3_sel}
C {lab_pin.sym} 280 1830 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 320 1830 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 380 1830 0 0 {name=l312 lab=vss}
C {lab_pin.sym} 420 1830 0 1 {name=l313 lab=vdd}
N 420 1860 580 1860 {lab=leg3_sel}
T {0.3/0.15 um a unit, fanout 2 into the last stage} 560 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1810 0 0 {name=Mleg3_a_p l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1910 0 0 {name=Mleg3_a_n l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1780 0 1 {name=l314 lab=vdd}
C {lab_pin.sym} 620 1810 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 620 1910 0 1 {name=l316 lab=vss}
C {lab_pin.sym} 620 1940 0 1 {name=l317 lab=vss}
N 580 1810 580 1910 {lab=leg3_sel}
N 620 1840 620 1880 {lab=leg3_a}
N 620 1860 780 1860 {lab=leg3_a}
T {0.6/0.3 um a unit, fanout 3 into the unit's 2 um switch as the shunt gate's last stage has, scaled with the leg so that every leg switches together} 760 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1810 0 0 {name=Mleg3_drive_p l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1910 0 0 {name=Mleg3_drive_n l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1780 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 820 1810 0 1 {name=l319 lab=vdd}
C {lab_pin.sym} 820 1910 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 820 1940 0 1 {name=l321 lab=vss}
N 780 1810 780 1910 {lab=leg3_a}
N 820 1840 820 1880 {lab=gate3}
N 820 1860 960 1860 {lab=gate3}
N 960 1860 960 1890 {lab=gate3}
C {capa.sym} 960 1920 0 0 {name=Cw_gate3 m=1 value=4f}
C {lab_pin.sym} 960 1950 0 1 {name=l322 lab=vss}
N 960 1860 1060 1860 {lab=gate3}
C {sg13g2_pr/rppd.sym} 1100 1770 0 0 {name=Rleg3 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1100 1740 0 1 {name=l323 lab=vddtx}
T {8 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 1120 1740 0 0 0.15 0.15 {}
N 1100 1800 1100 1830 {lab=leg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1860 0 0 {name=Mleg3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1860 0 1 {name=l324 lab=vss}
C {lab_pin.sym} 1100 1890 0 1 {name=l325 lab=vss}
T {8 x 2 um switch, about 360 ohm a unit, 7% of the leg} 1120 1870 0 0 0.15 0.15 {}
