v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_predrv_fixed: pre-driver of an untrimmed segment (s2a, s2b and s1), sized for the s2 gates} -120 -300 0 0 0.4 0.4 {}
T {Every path is an input inverter, a transmission gate, and a two-inverter taper. The segment has no code, so its gates are tied on and stand for the code select of the trimmed cells.} -120 -250 0 0 0.25 0.25 {}
T {Last inverters: the turn-on device has 1 um of NMOS strength per 10 fF of load, the turn-off device 1.4 times that, for break-before-make, set on the setting 0 deck at tt, slow and fast. Stage a and the input inverters are set so that each leg's pull-up and pull-down cross together.} -120 -220 0 0 0.25 0.25 {}
C {ipin.sym} -120 50 0 0 {name=p1 lab=up}
C {ipin.sym} -120 550 0 0 {name=p2 lab=dnb}
C {ipin.sym} -120 900 0 0 {name=p3 lab=sh}
C {ipin.sym} -120 1250 0 0 {name=p4 lab=shb}
C {opin.sym} 1750 50 0 0 {name=p5 lab=u}
C {opin.sym} 1750 550 0 0 {name=p6 lab=d}
C {opin.sym} 1750 1250 0 0 {name=p7 lab=sn}
C {opin.sym} 1750 900 0 0 {name=p8 lab=sp}
C {iopin.sym} -40 -50 0 1 {name=p9 lab=vdd}
C {iopin.sym} -40 250 0 1 {name=p10 lab=vss}

T {pull-up finger gate} -120 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtu1p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 into the gate and stage a} 110 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mtu1n l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} 110 90 0 0 0.15 0.15 {}
N -120 50 -20 50 {lab=up}
N -20 0 -20 100 {lab=up}
N 20 -50 20 0 {lab=vdd}
N 20 30 20 70 {lab=ua}
N 20 100 20 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 110 0 0 {name=Mtugn l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied on, the delay of a code select, as wide as stage a} 190 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 110 0 0 {name=Mtugp l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 50 300 50 {lab=ua}
N 300 50 300 80 {lab=ua}
N 300 80 400 80 {lab=ua}
N 300 140 400 140 {lab=ug}
C {lab_pin.sym} 260 110 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 360 110 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 300 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 400 110 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mtuap l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 3 into the last inverter, set with the pull-down for the leg's crossing} 710 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mtuan l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} 710 90 0 0 0.15 0.15 {}
N 400 140 500 140 {lab=ug}
N 500 140 500 50 {lab=ug}
N 500 50 580 50 {lab=ug}
N 580 0 580 100 {lab=ug}
N 620 -50 620 0 {lab=vdd}
N 620 30 620 70 {lab=uc}
N 620 100 620 250 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mup l=0.13u w=9.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 1.4 times the strength of the turn-on NMOS} 1010 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mun l=0.13u w=3.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, s2 pull-up gate 31 fF and 4 fF route} 1010 90 0 0 0.15 0.15 {}
N 620 50 880 50 {lab=uc}
N 880 0 880 100 {lab=uc}
N 920 -50 920 0 {lab=vdd}
N 920 30 920 70 {lab=u}
N 920 50 1750 50 {lab=u}
N 920 100 920 250 {lab=vss}
C {capa.sym} 1650 110 0 0 {name=Cu value=4f m=1}
T {wire-load estimate, route to the s2 pull-up} 1720 100 0 0 0.15 0.15 {}
N 1650 50 1650 80 {lab=u}
N 1650 140 1650 250 {lab=vss}
N -40 -50 920 -50 {lab=vdd}
N -40 250 1650 250 {lab=vss}

T {pull-down finger gate} -120 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mtd1p l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 into the gate and stage a} 110 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mtd1n l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} 110 590 0 0 0.15 0.15 {}
N -120 550 -20 550 {lab=dnb}
N -20 500 -20 600 {lab=dnb}
N 20 350 20 500 {lab=vdd}
N 20 530 20 570 {lab=da}
N 20 600 20 650 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 610 0 0 {name=Mtdgn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied on, the delay of a code select, as wide as stage a} 190 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 610 0 0 {name=Mtdgp l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 550 300 550 {lab=da}
N 300 550 300 580 {lab=da}
N 300 580 400 580 {lab=da}
N 300 640 400 640 {lab=dg}
C {lab_pin.sym} 260 610 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 360 610 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 300 610 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 610 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mtdap l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 3.5 into the last inverter, set with the pull-up for the leg's crossing} 710 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mtdan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} 710 590 0 0 0.15 0.15 {}
N 400 640 500 640 {lab=dg}
N 500 640 500 550 {lab=dg}
N 500 550 580 550 {lab=dg}
N 580 500 580 600 {lab=dg}
N 620 350 620 500 {lab=vdd}
N 620 530 620 570 {lab=dc}
N 620 600 620 650 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mdp l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, s2 pull-down gate 11 fF and 4 fF route} 1010 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mdn l=0.13u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 1.4 times the strength of the turn-on PMOS} 1010 590 0 0 0.15 0.15 {}
N 620 550 880 550 {lab=dc}
N 880 500 880 600 {lab=dc}
N 920 350 920 500 {lab=vdd}
N 920 530 920 570 {lab=d}
N 920 550 1750 550 {lab=d}
N 920 600 920 650 {lab=vss}
C {capa.sym} 1650 610 0 0 {name=Cd value=4f m=1}
T {wire-load estimate, route to the s2 pull-down} 1720 600 0 0 0.15 0.15 {}
N 1650 550 1650 580 {lab=d}
N 1650 640 1650 650 {lab=vss}
N -40 350 920 350 {lab=vdd}
C {lab_pin.sym} -40 350 0 0 {name=l9 lab=vdd}
N -40 650 1650 650 {lab=vss}
C {lab_pin.sym} -40 650 0 0 {name=l10 lab=vss}

T {shunt PMOS gate} -120 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mts1p l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balanced with its NMOS, so the shunt follows its leg on both edges} 110 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=Mts1n l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced, at fanout 5, so the shunt keeps pace with the small drive chains} 110 940 0 0 0.15 0.15 {}
N -120 900 -20 900 {lab=sh}
N -20 850 -20 950 {lab=sh}
N 20 800 20 850 {lab=vdd}
N 20 880 20 920 {lab=sa}
N 20 950 20 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 960 0 0 {name=Mtsgn l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied on, the code-select stage of the drive paths, half of ts2} 190 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 960 0 0 {name=Mtsgp l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 900 300 900 {lab=sa}
N 300 900 300 930 {lab=sa}
N 300 930 400 930 {lab=sa}
N 300 990 400 990 {lab=sg}
C {lab_pin.sym} 260 960 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 360 960 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 300 960 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 400 960 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=Mts2p l=0.13u w=7.65u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balanced with its NMOS} 710 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 950 0 0 {name=Mts2n l=0.13u w=4.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 4 into ts3, 86 fF} 710 940 0 0 0.15 0.15 {}
N 400 990 500 990 {lab=sg}
N 500 990 500 900 {lab=sg}
N 500 900 580 900 {lab=sg}
N 580 850 580 950 {lab=sg}
N 620 800 620 850 {lab=vdd}
N 620 880 620 920 {lab=sc}
N 620 950 620 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=Mts3p l=0.13u w=38.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, closes the PMOS shunt gate fast} 1010 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=Mts3n l=0.13u w=15.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s2 shunt gate 144 fF and 10 fF route, pulls sp low to open it} 1010 940 0 0 0.15 0.15 {}
N 620 900 880 900 {lab=sc}
N 880 850 880 950 {lab=sc}
N 920 800 920 850 {lab=vdd}
N 920 880 920 920 {lab=sp}
N 920 900 1750 900 {lab=sp}
N 920 950 920 1000 {lab=vss}
C {capa.sym} 1650 960 0 0 {name=Csp value=10f m=1}
T {wire-load estimate, route to the shunt PMOS} 1720 950 0 0 0.15 0.15 {}
N 1650 900 1650 930 {lab=sp}
N 1650 990 1650 1000 {lab=vss}
N -40 800 920 800 {lab=vdd}
C {lab_pin.sym} -40 800 0 0 {name=l15 lab=vdd}
N -40 1000 1650 1000 {lab=vss}
C {lab_pin.sym} -40 1000 0 0 {name=l16 lab=vss}

T {shunt NMOS gate} -120 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mtt1p l=0.13u w=2.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balanced, at fanout 5, so the shunt keeps pace with the small drive chains} 110 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mtt1n l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its NMOS, so the shunt follows its leg on both edges} 110 1290 0 0 0.15 0.15 {}
N -120 1250 -20 1250 {lab=shb}
N -20 1200 -20 1300 {lab=shb}
N 20 1150 20 1200 {lab=vdd}
N 20 1230 20 1270 {lab=ta}
N 20 1300 20 1350 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1310 0 0 {name=Mttgn l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied on, the code-select stage of the drive paths, half of tt2} 190 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1310 0 0 {name=Mttgp l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1250 300 1250 {lab=ta}
N 300 1250 300 1280 {lab=ta}
N 300 1280 400 1280 {lab=ta}
N 300 1340 400 1340 {lab=tg}
C {lab_pin.sym} 260 1310 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 360 1310 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 300 1310 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 400 1310 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=Mtt2p l=0.13u w=8.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 into tt3, 86 fF} 710 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=Mtt2n l=0.13u w=4.35u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} 710 1290 0 0 0.15 0.15 {}
N 400 1340 500 1340 {lab=tg}
N 500 1340 500 1250 {lab=tg}
N 500 1250 580 1250 {lab=tg}
N 580 1200 580 1300 {lab=tg}
N 620 1150 620 1200 {lab=vdd}
N 620 1230 620 1270 {lab=tc}
N 620 1300 620 1350 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mtt3p l=0.13u w=30.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units, pulls sn high to open the NMOS shunt gate} 1010 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Mtt3n l=0.13u w=23.1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, closes the NMOS shunt gate fast} 1010 1290 0 0 0.15 0.15 {}
N 620 1250 880 1250 {lab=tc}
N 880 1200 880 1300 {lab=tc}
N 920 1150 920 1200 {lab=vdd}
N 920 1230 920 1270 {lab=sn}
N 920 1250 1750 1250 {lab=sn}
N 920 1300 920 1350 {lab=vss}
C {capa.sym} 1650 1310 0 0 {name=Csn value=10f m=1}
T {wire-load estimate, route to the shunt NMOS} 1720 1300 0 0 0.15 0.15 {}
N 1650 1250 1650 1280 {lab=sn}
N 1650 1340 1650 1350 {lab=vss}
N -40 1150 920 1150 {lab=vdd}
C {lab_pin.sym} -40 1150 0 0 {name=l21 lab=vdd}
N -40 1350 1650 1350 {lab=vss}
C {lab_pin.sym} -40 1350 0 0 {name=l22 lab=vss}
