v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_balance: off-pad bleed from vddtx to vss on non-transition bits, four binary legs} -700 -400 0 0 0.4 0.4 {}
T {Each leg is 2^n copies of one unit (rppd 1 um by 16.9 um in series with a 2 um NMOS), so the steps stay binary at every corner. The unit draws about 0.25 mA at tt (0.1 pC in a 400 ps bit).} -700 -360 0 0 0.25 0.25 {}
T {The rppd takes about 93% of the unit, so the step moves only with the resistor corner and the supply, and by under 5% from -40 to 105 C. The gates are on vdd, never on vddtx.} -700 -330 0 0 0.25 0.25 {}
C {ipin.sym} -700 0 0 0 {name=p1 lab=trans_b}
C {ipin.sym} -700 40 0 0 {name=p2 lab=bal0}
C {ipin.sym} -700 80 0 0 {name=p3 lab=bal1}
C {ipin.sym} -700 120 0 0 {name=p4 lab=bal2}
C {ipin.sym} -700 160 0 0 {name=p5 lab=bal3}
C {iopin.sym} -700 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p7 lab=vddtx}
C {iopin.sym} -700 280 0 0 {name=p8 lab=vss}
T {Timing. At tt and -40 C both edges of trans_b come about 350 ps ahead of the window of their bit, so the legs must lag trans_b by that much. The first bit of a non-transition run draws about 0.25 pC (nominal track) to 0.6 pC (strong track) more than the bits after it, because the segments are still settling into their neutral state, so the legs turn on late, about 125 ps into that bit (480 ps after trans_b rises), and turn off about 110 ps into the next transition bit (460 ps after trans_b falls). The tail charges a transition after a non-transition bit, which draws about 0.2 pC less than one after a transition. A one-bit run of either kind still gets about 290 ps of its share.} -20 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mlate1_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mlate1_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l4 lab=vss}
N 20 30 20 70 {lab=late1}
N -20 0 -20 100 {lab=trans_b}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=trans_b}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=late1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mlate2_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mlate2_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l10 lab=vss}
N 220 30 220 70 {lab=late2}
N 180 0 180 100 {lab=late1}
C {lab_pin.sym} 180 50 0 0 {name=l11 lab=late1}
C {lab_pin.sym} 220 50 0 1 {name=l12 lab=late2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mlate3_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mlate3_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l16 lab=vss}
N 420 30 420 70 {lab=late3}
N 380 0 380 100 {lab=late2}
C {lab_pin.sym} 380 50 0 0 {name=l17 lab=late2}
C {lab_pin.sym} 420 50 0 1 {name=l18 lab=late3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mlate4_p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mlate4_n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l22 lab=vss}
N 620 30 620 70 {lab=late4}
N 580 0 580 100 {lab=late3}
C {lab_pin.sym} 580 50 0 0 {name=l23 lab=late3}
C {lab_pin.sym} 620 50 0 1 {name=l24 lab=late4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mlate5_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mlate5_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=l28 lab=vss}
N 820 30 820 70 {lab=late_b}
N 780 0 780 100 {lab=late4}
C {lab_pin.sym} 780 50 0 0 {name=l29 lab=late4}
C {lab_pin.sym} 820 50 0 1 {name=l30 lab=late_b}
T {five inverters delay both edges of trans_b by about 130 ps, the first at minimum size keeps the shared line's load under 1 fF, the last (0.6/0.3 um) drives held} -20 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Mheld_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Mheld_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1120 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 130 0 1 {name=l34 lab=vss}
N 1120 30 1120 70 {lab=held}
N 1080 0 1080 100 {lab=late_b}
C {lab_pin.sym} 1080 50 0 0 {name=l35 lab=late_b}
C {lab_pin.sym} 1120 50 0 1 {name=l36 lab=held}
T {1.2/0.6 um for the arming NAND and its delay} 1080 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Marm1_p l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 0 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=Marm1_n l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 100 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 130 0 1 {name=l40 lab=vss}
N 1520 30 1520 70 {lab=arm1}
N 1480 0 1480 100 {lab=held}
C {lab_pin.sym} 1480 50 0 0 {name=l41 lab=held}
C {lab_pin.sym} 1520 50 0 1 {name=l42 lab=arm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=Marm2_p l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=Marm2_n l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 100 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1720 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l46 lab=vss}
N 1720 30 1720 70 {lab=arm_late}
N 1680 0 1680 100 {lab=arm1}
C {lab_pin.sym} 1680 50 0 0 {name=l47 lab=arm1}
C {lab_pin.sym} 1720 50 0 1 {name=l48 lab=arm_late}
T {arming delay, two inverters of L = 0.15 um} 1480 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Marmed_b_pa l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 0 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=Marmed_b_pb l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l51 lab=held}
C {lab_pin.sym} 2000 0 0 0 {name=l52 lab=arm_late}
C {lab_pin.sym} 1920 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2040 -30 0 1 {name=l54 lab=vdd}
N 1920 30 1920 70 {lab=armed_b}
N 2040 30 2040 50 {lab=armed_b}
N 1920 50 2040 50 {lab=armed_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Marmed_b_na l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1880 100 0 0 {name=l56 lab=held}
N 1920 130 1920 170 {lab=armed_b_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Marmed_b_nb l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 200 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l58 lab=arm_late}
C {lab_pin.sym} 1920 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2040 50 0 1 {name=l60 lab=armed_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=Marmed_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=Marmed_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 100 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2320 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2320 130 0 1 {name=l64 lab=vss}
N 2320 30 2320 70 {lab=armed}
N 2280 0 2280 100 {lab=armed_b}
C {lab_pin.sym} 2280 50 0 0 {name=l65 lab=armed_b}
C {lab_pin.sym} 2320 50 0 1 {name=l66 lab=armed}
N 2320 50 2440 50 {lab=armed}
C {capa.sym} 2440 110 0 0 {name=Cw_armed m=1 value=5f}
N 2440 50 2440 80 {lab=armed}
C {lab_pin.sym} 2440 140 0 1 {name=l66a lab=vss}
T {wire-load estimate: the input chain sits at the end of the segment cells, about 25 um from the legs by the output stage, so the route hangs on armed and not on the shared trans_b line} 2400 170 0 0 0.15 0.15 {}
T {armed rises once held and its delayed copy are both high and falls after held. The NAND's held PMOS is 0.45 um so that the tail reaches further into a transition after a non-transition bit, the class that draws least on the inverter pre-drivers. 3/1.5 um drives the four leg gates (about 27 um, 35 fF)} 1880 -100 0 0 0.15 0.15 {}
T {leg 0, 1 unit, about 0.25 mA at tt} -20 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mleg0_gate_pa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 500 0 0 {name=Mleg0_gate_pb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 500 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l69 lab=armed}
C {lab_pin.sym} 100 500 0 0 {name=l70 lab=bal0}
C {lab_pin.sym} 20 470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 140 470 0 1 {name=l72 lab=vdd}
N 20 530 20 570 {lab=leg0_gate_b}
N 140 530 140 550 {lab=leg0_gate_b}
N 20 550 140 550 {lab=leg0_gate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mleg0_gate_na l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l73 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=armed}
N 20 630 20 670 {lab=leg0_gate_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mleg0_gate_nb l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 700 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l76 lab=bal0}
C {lab_pin.sym} 20 730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 140 550 0 1 {name=l78 lab=leg0_gate_b}
T {NAND2 of armed and the static code bit, 0.6/1.2 um a unit} -20 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Mleg0_drive_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 500 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mleg0_drive_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 420 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l82 lab=vss}
N 420 530 420 570 {lab=gate0}
N 380 500 380 600 {lab=leg0_gate_b}
C {lab_pin.sym} 380 550 0 0 {name=l83 lab=leg0_gate_b}
C {lab_pin.sym} 420 550 0 1 {name=l84 lab=gate0}
T {1.2/0.6 um a unit for the unit's 2 um switch, scaled with the leg so that every leg switches together} 380 410 0 0 0.15 0.15 {}
N 420 550 800 550 {lab=gate0}
N 800 550 800 590 {lab=gate0}
N 800 590 880 590 {lab=gate0}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=Rleg0 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 1 {name=l85 lab=vddtx}
T {1 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 920 470 0 0 0.15 0.15 {}
N 900 530 900 560 {lab=leg0}
C {lab_pin.sym} 900 545 0 1 {name=l86 lab=leg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 590 0 0 {name=Mleg0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 590 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 900 620 0 1 {name=l88 lab=vss}
T {1 x 2 um switch, about 360 ohm a unit, 7% of the leg} 920 600 0 0 0.15 0.15 {}
T {leg 1, 2 units, about 0.5 mA at tt} -20 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=Mleg1_gate_pa l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 950 0 0 {name=Mleg1_gate_pb l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 950 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l91 lab=armed}
C {lab_pin.sym} 100 950 0 0 {name=l92 lab=bal1}
C {lab_pin.sym} 20 920 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 140 920 0 1 {name=l94 lab=vdd}
N 20 980 20 1020 {lab=leg1_gate_b}
N 140 980 140 1000 {lab=leg1_gate_b}
N 20 1000 140 1000 {lab=leg1_gate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=Mleg1_gate_na l=0.13u w=1.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -20 1050 0 0 {name=l96 lab=armed}
N 20 1080 20 1120 {lab=leg1_gate_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=Mleg1_gate_nb l=0.13u w=1.2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -20 1150 0 0 {name=l98 lab=bal1}
C {lab_pin.sym} 20 1180 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 140 1000 0 1 {name=l100 lab=leg1_gate_b}
T {NAND2 of armed and the static code bit, 0.6/1.2 um a unit} -20 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 950 0 0 {name=Mleg1_drive_p l=0.13u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=Mleg1_drive_n l=0.13u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 920 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 1080 0 1 {name=l104 lab=vss}
N 420 980 420 1020 {lab=gate1}
N 380 950 380 1050 {lab=leg1_gate_b}
C {lab_pin.sym} 380 1000 0 0 {name=l105 lab=leg1_gate_b}
C {lab_pin.sym} 420 1000 0 1 {name=l106 lab=gate1}
T {1.2/0.6 um a unit for the unit's 2 um switch, scaled with the leg so that every leg switches together} 380 860 0 0 0.15 0.15 {}
N 420 1000 800 1000 {lab=gate1}
N 800 1000 800 1040 {lab=gate1}
N 800 1040 880 1040 {lab=gate1}
C {sg13g2_pr/rppd.sym} 900 950 0 0 {name=Rleg1 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 900 920 0 1 {name=l107 lab=vddtx}
T {2 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 920 920 0 0 0.15 0.15 {}
N 900 980 900 1010 {lab=leg1}
C {lab_pin.sym} 900 995 0 1 {name=l108 lab=leg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1040 0 0 {name=Mleg1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1040 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 900 1070 0 1 {name=l110 lab=vss}
T {2 x 2 um switch, about 360 ohm a unit, 7% of the leg} 920 1050 0 0 0.15 0.15 {}
T {leg 2, 4 units, about 1 mA at tt} -20 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mleg2_gate_pa l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1400 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1400 0 0 {name=Mleg2_gate_pb l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1400 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l113 lab=armed}
C {lab_pin.sym} 100 1400 0 0 {name=l114 lab=bal2}
C {lab_pin.sym} 20 1370 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 140 1370 0 1 {name=l116 lab=vdd}
N 20 1430 20 1470 {lab=leg2_gate_b}
N 140 1430 140 1450 {lab=leg2_gate_b}
N 20 1450 140 1450 {lab=leg2_gate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mleg2_gate_na l=0.13u w=1.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l117 lab=vss}
C {lab_pin.sym} -20 1500 0 0 {name=l118 lab=armed}
N 20 1530 20 1570 {lab=leg2_gate_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mleg2_gate_nb l=0.13u w=1.2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1600 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l120 lab=bal2}
C {lab_pin.sym} 20 1630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 140 1450 0 1 {name=l122 lab=leg2_gate_b}
T {NAND2 of armed and the static code bit, 0.6/1.2 um a unit} -20 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mleg2_drive_p l=0.13u w=1.2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1400 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mleg2_drive_n l=0.13u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1500 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 420 1370 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 420 1530 0 1 {name=l126 lab=vss}
N 420 1430 420 1470 {lab=gate2}
N 380 1400 380 1500 {lab=leg2_gate_b}
C {lab_pin.sym} 380 1450 0 0 {name=l127 lab=leg2_gate_b}
C {lab_pin.sym} 420 1450 0 1 {name=l128 lab=gate2}
T {1.2/0.6 um a unit for the unit's 2 um switch, scaled with the leg so that every leg switches together} 380 1310 0 0 0.15 0.15 {}
N 420 1450 800 1450 {lab=gate2}
N 800 1450 800 1490 {lab=gate2}
N 800 1490 880 1490 {lab=gate2}
C {sg13g2_pr/rppd.sym} 900 1400 0 0 {name=Rleg2 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 900 1370 0 1 {name=l129 lab=vddtx}
T {4 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 920 1370 0 0 0.15 0.15 {}
N 900 1430 900 1460 {lab=leg2}
C {lab_pin.sym} 900 1445 0 1 {name=l130 lab=leg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1490 0 0 {name=Mleg2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1490 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 900 1520 0 1 {name=l132 lab=vss}
T {4 x 2 um switch, about 360 ohm a unit, 7% of the leg} 920 1500 0 0 0.15 0.15 {}
T {leg 3, 8 units, about 2 mA at tt} -20 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1850 0 0 {name=Mleg3_gate_pa l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1850 0 0 {name=Mleg3_gate_pb l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1850 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} -20 1850 0 0 {name=l135 lab=armed}
C {lab_pin.sym} 100 1850 0 0 {name=l136 lab=bal3}
C {lab_pin.sym} 20 1820 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 140 1820 0 1 {name=l138 lab=vdd}
N 20 1880 20 1920 {lab=leg3_gate_b}
N 140 1880 140 1900 {lab=leg3_gate_b}
N 20 1900 140 1900 {lab=leg3_gate_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1950 0 0 {name=Mleg3_gate_na l=0.13u w=1.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -20 1950 0 0 {name=l140 lab=armed}
N 20 1980 20 2020 {lab=leg3_gate_stack}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=Mleg3_gate_nb l=0.13u w=1.2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l141 lab=vss}
C {lab_pin.sym} -20 2050 0 0 {name=l142 lab=bal3}
C {lab_pin.sym} 20 2080 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 140 1900 0 1 {name=l144 lab=leg3_gate_b}
T {NAND2 of armed and the static code bit, 0.6/1.2 um a unit} -20 1760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1850 0 0 {name=Mleg3_drive_p l=0.13u w=1.2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1850 0 1 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1950 0 0 {name=Mleg3_drive_n l=0.13u w=0.6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 420 1820 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 420 1980 0 1 {name=l148 lab=vss}
N 420 1880 420 1920 {lab=gate3}
N 380 1850 380 1950 {lab=leg3_gate_b}
C {lab_pin.sym} 380 1900 0 0 {name=l149 lab=leg3_gate_b}
C {lab_pin.sym} 420 1900 0 1 {name=l150 lab=gate3}
T {1.2/0.6 um a unit for the unit's 2 um switch, scaled with the leg so that every leg switches together} 380 1760 0 0 0.15 0.15 {}
N 420 1900 800 1900 {lab=gate3}
N 800 1900 800 1940 {lab=gate3}
N 800 1940 880 1940 {lab=gate3}
C {sg13g2_pr/rppd.sym} 900 1850 0 0 {name=Rleg3 w=1e-6 l=16.9e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 900 1820 0 1 {name=l151 lab=vddtx}
T {8 x 4.44 kohm, 1 um wide keeps 0.25 mA/um} 920 1820 0 0 0.15 0.15 {}
N 900 1880 900 1910 {lab=leg3}
C {lab_pin.sym} 900 1895 0 1 {name=l152 lab=leg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1940 0 0 {name=Mleg3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1940 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 900 1970 0 1 {name=l154 lab=vss}
T {8 x 2 um switch, about 360 ohm a unit, 7% of the leg} 920 1950 0 0 0.15 0.15 {}
