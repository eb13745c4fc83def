v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_predrv_trim: pre-driver of s15, sized for its fingers. s15 has no shunt gate, so there is no shunt chain} -120 -300 0 0 0.4 0.4 {}
T {Every path is an input inverter, a transmission gate, and a two-inverter taper. A finger's code bit selects, ahead of its taper, the request or the finger's off level, and the base fingers ub and db have their gates tied on.} -120 -250 0 0 0.25 0.25 {}
T {Last inverters: the turn-on device has 1 um of NMOS strength per 10 fF of load, the turn-off device 2.1 times that, for break-before-make, set on the setting 0 deck at tt, slow and fast. Stage a and the input inverters are set so that each leg's pull-up and pull-down cross together.} -120 -220 0 0 0.25 0.25 {}
C {ipin.sym} -120 50 0 0 {name=p1 lab=up}
C {ipin.sym} -120 2650 0 0 {name=p2 lab=dnb}
C {ipin.sym} 200 5850 0 0 {name=p5 lab=pu0}
C {ipin.sym} 550 5850 0 0 {name=p6 lab=pu1}
C {ipin.sym} 900 5850 0 0 {name=p7 lab=pu2}
C {ipin.sym} 1250 5850 0 0 {name=p8 lab=pu3}
C {ipin.sym} 1600 5850 0 0 {name=p9 lab=pu4}
C {ipin.sym} 1950 5850 0 0 {name=p10 lab=pu5}
C {ipin.sym} 200 6200 0 0 {name=p11 lab=pd0}
C {ipin.sym} 550 6200 0 0 {name=p12 lab=pd1}
C {ipin.sym} 900 6200 0 0 {name=p13 lab=pd2}
C {ipin.sym} 1250 6200 0 0 {name=p14 lab=pd3}
C {ipin.sym} 1600 6200 0 0 {name=p15 lab=pd4}
C {ipin.sym} 1950 6200 0 0 {name=p16 lab=pd5}
C {opin.sym} 1750 50 0 0 {name=p17 lab=ub}
C {opin.sym} 1750 400 0 0 {name=p18 lab=u0}
C {opin.sym} 1750 750 0 0 {name=p19 lab=u1}
C {opin.sym} 1750 1100 0 0 {name=p20 lab=u2}
C {opin.sym} 1750 1450 0 0 {name=p21 lab=u3}
C {opin.sym} 1750 1800 0 0 {name=p22 lab=u4}
C {opin.sym} 1750 2150 0 0 {name=p23 lab=u5}
C {opin.sym} 1750 2650 0 0 {name=p24 lab=db}
C {opin.sym} 1750 3000 0 0 {name=p25 lab=d0}
C {opin.sym} 1750 3350 0 0 {name=p26 lab=d1}
C {opin.sym} 1750 3700 0 0 {name=p27 lab=d2}
C {opin.sym} 1750 4050 0 0 {name=p28 lab=d3}
C {opin.sym} 1750 4400 0 0 {name=p29 lab=d4}
C {opin.sym} 1750 4750 0 0 {name=p30 lab=d5}
C {iopin.sym} -40 -50 0 1 {name=p33 lab=vdd}
C {iopin.sym} -40 250 0 1 {name=p34 lab=vss}

T {pull-up finger gates} -120 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtu1p l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 6.5 into the seven selects and stage a inverters (48 fF), a light load on tx_segdrv, set with td1 for the crossing} -100 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mtu1n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} -100 170 0 0 0.15 0.15 {}
N -120 50 -20 50 {lab=up}
N -20 0 -20 100 {lab=up}
N -40 -50 20 -50 {lab=vdd}
N 20 -50 20 0 {lab=vdd}
N 20 30 20 70 {lab=ua}
N 20 100 20 250 {lab=vss}
N -40 250 20 250 {lab=vss}
N 20 50 200 50 {lab=ua}
N 200 50 200 2180 {lab=ua}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 110 0 0 {name=Mubgn l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 110 0 0 {name=Mubgp l=0.13u w=3.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tied on, the delay of a code select, as wide as stage a} 190 160 0 0 0.15 0.15 {}
N 200 80 400 80 {lab=ua}
N 300 140 600 140 {lab=ubs}
C {lab_pin.sym} 260 110 0 0 {name=lubg1 lab=vdd}
C {lab_pin.sym} 360 110 0 0 {name=lubg2 lab=vss}
C {lab_pin.sym} 300 110 0 1 {name=lubg3 lab=vss}
C {lab_pin.sym} 400 110 0 1 {name=lubg4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mubap l=0.13u w=3.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Muban l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 140 600 50 {lab=ubs}
N 600 50 680 50 {lab=ubs}
N 680 0 680 100 {lab=ubs}
N 720 -50 720 0 {lab=vdd}
N 720 30 720 70 {lab=uba}
N 720 100 720 250 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mubp l=0.13u w=16.55u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=Mubn l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, base finger gate 38 fF and 4 fF route} 1110 90 0 0 0.15 0.15 {}
N 720 50 980 50 {lab=uba}
N 980 0 980 100 {lab=uba}
N 1020 -50 1020 0 {lab=vdd}
N 1020 30 1020 70 {lab=ub}
N 1020 50 1750 50 {lab=ub}
N 1020 100 1020 250 {lab=vss}
C {capa.sym} 1650 110 0 0 {name=Cub value=4f m=1}
T {wire-load estimate, route to the finger} 1720 100 0 0 0.15 0.15 {}
N 1650 50 1650 80 {lab=ub}
N 1650 140 1650 250 {lab=vss}
N 700 -50 1020 -50 {lab=vdd}
C {lab_pin.sym} 700 -50 0 0 {name=lub1 lab=vdd}
N 700 250 1650 250 {lab=vss}
C {lab_pin.sym} 700 250 0 0 {name=lub2 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 460 0 0 {name=Mu0gn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 460 0 0 {name=Mu0gp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 510 0 0 0.15 0.15 {}
N 200 430 400 430 {lab=ua}
N 300 490 600 490 {lab=u0s}
C {lab_pin.sym} 260 460 0 0 {name=lu0g1 lab=pu0}
C {lab_pin.sym} 360 460 0 0 {name=lu0g2 lab=pu0_b}
C {lab_pin.sym} 300 460 0 1 {name=lu0g3 lab=vss}
C {lab_pin.sym} 400 460 0 1 {name=lu0g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 460 0 0 {name=Mu0o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 400 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 460 0 0 {name=lu0o1 lab=pu0}
C {lab_pin.sym} 500 430 0 1 {name=lu0o2 lab=vdd}
C {lab_pin.sym} 500 460 0 1 {name=lu0o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=Mu0ap l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=Mu0an l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 490 600 400 {lab=u0s}
N 600 400 680 400 {lab=u0s}
N 680 350 680 450 {lab=u0s}
N 720 300 720 350 {lab=vdd}
N 720 380 720 420 {lab=u0a}
N 720 450 720 600 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mu0p l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=Mu0n l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, one-unit finger gate 1.5 fF and 4 fF route} 1110 440 0 0 0.15 0.15 {}
N 720 400 980 400 {lab=u0a}
N 980 350 980 450 {lab=u0a}
N 1020 300 1020 350 {lab=vdd}
N 1020 380 1020 420 {lab=u0}
N 1020 400 1750 400 {lab=u0}
N 1020 450 1020 600 {lab=vss}
C {capa.sym} 1650 460 0 0 {name=Cu0 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 450 0 0 0.15 0.15 {}
N 1650 400 1650 430 {lab=u0}
N 1650 490 1650 600 {lab=vss}
N 700 300 1020 300 {lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=lu01 lab=vdd}
N 700 600 1650 600 {lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=lu02 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 810 0 0 {name=Mu1gn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 810 0 0 {name=Mu1gp l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 860 0 0 0.15 0.15 {}
N 200 780 400 780 {lab=ua}
N 300 840 600 840 {lab=u1s}
C {lab_pin.sym} 260 810 0 0 {name=lu1g1 lab=pu1}
C {lab_pin.sym} 360 810 0 0 {name=lu1g2 lab=pu1_b}
C {lab_pin.sym} 300 810 0 1 {name=lu1g3 lab=vss}
C {lab_pin.sym} 400 810 0 1 {name=lu1g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 810 0 0 {name=Mu1o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 810 0 0 {name=lu1o1 lab=pu1}
C {lab_pin.sym} 500 780 0 1 {name=lu1o2 lab=vdd}
C {lab_pin.sym} 500 810 0 1 {name=lu1o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=Mu1ap l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=Mu1an l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 840 600 750 {lab=u1s}
N 600 750 680 750 {lab=u1s}
N 680 700 680 800 {lab=u1s}
N 720 650 720 700 {lab=vdd}
N 720 730 720 770 {lab=u1a}
N 720 800 720 950 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=Mu1p l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mu1n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, two-unit finger gate 2.9 fF and 4 fF route} 1110 790 0 0 0.15 0.15 {}
N 720 750 980 750 {lab=u1a}
N 980 700 980 800 {lab=u1a}
N 1020 650 1020 700 {lab=vdd}
N 1020 730 1020 770 {lab=u1}
N 1020 750 1750 750 {lab=u1}
N 1020 800 1020 950 {lab=vss}
C {capa.sym} 1650 810 0 0 {name=Cu1 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 800 0 0 0.15 0.15 {}
N 1650 750 1650 780 {lab=u1}
N 1650 840 1650 950 {lab=vss}
N 700 650 1020 650 {lab=vdd}
C {lab_pin.sym} 700 650 0 0 {name=lu11 lab=vdd}
N 700 950 1650 950 {lab=vss}
C {lab_pin.sym} 700 950 0 0 {name=lu12 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 1160 0 0 {name=Mu2gn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1160 0 0 {name=Mu2gp l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 1210 0 0 0.15 0.15 {}
N 200 1130 400 1130 {lab=ua}
N 300 1190 600 1190 {lab=u2s}
C {lab_pin.sym} 260 1160 0 0 {name=lu2g1 lab=pu2}
C {lab_pin.sym} 360 1160 0 0 {name=lu2g2 lab=pu2_b}
C {lab_pin.sym} 300 1160 0 1 {name=lu2g3 lab=vss}
C {lab_pin.sym} 400 1160 0 1 {name=lu2g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1160 0 0 {name=Mu2o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1160 0 0 {name=lu2o1 lab=pu2}
C {lab_pin.sym} 500 1130 0 1 {name=lu2o2 lab=vdd}
C {lab_pin.sym} 500 1160 0 1 {name=lu2o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1050 0 0 {name=Mu2ap l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1150 0 0 {name=Mu2an l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1190 600 1100 {lab=u2s}
N 600 1100 680 1100 {lab=u2s}
N 680 1050 680 1150 {lab=u2s}
N 720 1000 720 1050 {lab=vdd}
N 720 1080 720 1120 {lab=u2a}
N 720 1150 720 1300 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=Mu2p l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=Mu2n l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, four-unit finger gate 5.8 fF and 4 fF route} 1110 1140 0 0 0.15 0.15 {}
N 720 1100 980 1100 {lab=u2a}
N 980 1050 980 1150 {lab=u2a}
N 1020 1000 1020 1050 {lab=vdd}
N 1020 1080 1020 1120 {lab=u2}
N 1020 1100 1750 1100 {lab=u2}
N 1020 1150 1020 1300 {lab=vss}
C {capa.sym} 1650 1160 0 0 {name=Cu2 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 1150 0 0 0.15 0.15 {}
N 1650 1100 1650 1130 {lab=u2}
N 1650 1190 1650 1300 {lab=vss}
N 700 1000 1020 1000 {lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=lu21 lab=vdd}
N 700 1300 1650 1300 {lab=vss}
C {lab_pin.sym} 700 1300 0 0 {name=lu22 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 1510 0 0 {name=Mu3gn l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1510 0 0 {name=Mu3gp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 1560 0 0 0.15 0.15 {}
N 200 1480 400 1480 {lab=ua}
N 300 1540 600 1540 {lab=u3s}
C {lab_pin.sym} 260 1510 0 0 {name=lu3g1 lab=pu3}
C {lab_pin.sym} 360 1510 0 0 {name=lu3g2 lab=pu3_b}
C {lab_pin.sym} 300 1510 0 1 {name=lu3g3 lab=vss}
C {lab_pin.sym} 400 1510 0 1 {name=lu3g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1510 0 0 {name=Mu3o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 1450 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1510 0 0 {name=lu3o1 lab=pu3}
C {lab_pin.sym} 500 1480 0 1 {name=lu3o2 lab=vdd}
C {lab_pin.sym} 500 1510 0 1 {name=lu3o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=Mu3ap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=Mu3an l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1540 600 1450 {lab=u3s}
N 600 1450 680 1450 {lab=u3s}
N 680 1400 680 1500 {lab=u3s}
N 720 1350 720 1400 {lab=vdd}
N 720 1430 720 1470 {lab=u3a}
N 720 1500 720 1650 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=Mu3p l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=Mu3n l=0.13u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, eight-unit finger gate 12 fF and 4 fF route} 1110 1490 0 0 0.15 0.15 {}
N 720 1450 980 1450 {lab=u3a}
N 980 1400 980 1500 {lab=u3a}
N 1020 1350 1020 1400 {lab=vdd}
N 1020 1430 1020 1470 {lab=u3}
N 1020 1450 1750 1450 {lab=u3}
N 1020 1500 1020 1650 {lab=vss}
C {capa.sym} 1650 1510 0 0 {name=Cu3 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 1500 0 0 0.15 0.15 {}
N 1650 1450 1650 1480 {lab=u3}
N 1650 1540 1650 1650 {lab=vss}
N 700 1350 1020 1350 {lab=vdd}
C {lab_pin.sym} 700 1350 0 0 {name=lu31 lab=vdd}
N 700 1650 1650 1650 {lab=vss}
C {lab_pin.sym} 700 1650 0 0 {name=lu32 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 1860 0 0 {name=Mu4gn l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1860 0 0 {name=Mu4gp l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 1910 0 0 0.15 0.15 {}
N 200 1830 400 1830 {lab=ua}
N 300 1890 600 1890 {lab=u4s}
C {lab_pin.sym} 260 1860 0 0 {name=lu4g1 lab=pu4}
C {lab_pin.sym} 360 1860 0 0 {name=lu4g2 lab=pu4_b}
C {lab_pin.sym} 300 1860 0 1 {name=lu4g3 lab=vss}
C {lab_pin.sym} 400 1860 0 1 {name=lu4g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1860 0 0 {name=Mu4o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 1800 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1860 0 0 {name=lu4o1 lab=pu4}
C {lab_pin.sym} 500 1830 0 1 {name=lu4o2 lab=vdd}
C {lab_pin.sym} 500 1860 0 1 {name=lu4o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1750 0 0 {name=Mu4ap l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1850 0 0 {name=Mu4an l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 1890 600 1800 {lab=u4s}
N 600 1800 680 1800 {lab=u4s}
N 680 1750 680 1850 {lab=u4s}
N 720 1700 720 1750 {lab=vdd}
N 720 1780 720 1820 {lab=u4a}
N 720 1850 720 2000 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1750 0 0 {name=Mu4p l=0.13u w=10.7u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1850 0 0 {name=Mu4n l=0.13u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, 16-unit finger gate 23 fF and 4 fF route} 1110 1840 0 0 0.15 0.15 {}
N 720 1800 980 1800 {lab=u4a}
N 980 1750 980 1850 {lab=u4a}
N 1020 1700 1020 1750 {lab=vdd}
N 1020 1780 1020 1820 {lab=u4}
N 1020 1800 1750 1800 {lab=u4}
N 1020 1850 1020 2000 {lab=vss}
C {capa.sym} 1650 1860 0 0 {name=Cu4 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 1850 0 0 0.15 0.15 {}
N 1650 1800 1650 1830 {lab=u4}
N 1650 1890 1650 2000 {lab=vss}
N 700 1700 1020 1700 {lab=vdd}
C {lab_pin.sym} 700 1700 0 0 {name=lu41 lab=vdd}
N 700 2000 1650 2000 {lab=vss}
C {lab_pin.sym} 700 2000 0 0 {name=lu42 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 2210 0 0 {name=Mu5gn l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2210 0 0 {name=Mu5gp l=0.13u w=3.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 2260 0 0 0.15 0.15 {}
N 200 2180 400 2180 {lab=ua}
N 300 2240 600 2240 {lab=u5s}
C {lab_pin.sym} 260 2210 0 0 {name=lu5g1 lab=pu5}
C {lab_pin.sym} 360 2210 0 0 {name=lu5g2 lab=pu5_b}
C {lab_pin.sym} 300 2210 0 1 {name=lu5g3 lab=vss}
C {lab_pin.sym} 400 2210 0 1 {name=lu5g4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2210 0 0 {name=Mu5o l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the finger off while its code bit is low} 470 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 2210 0 0 {name=lu5o1 lab=pu5}
C {lab_pin.sym} 500 2180 0 1 {name=lu5o2 lab=vdd}
C {lab_pin.sym} 500 2210 0 1 {name=lu5o3 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=Mu5ap l=0.13u w=3.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-down for the leg's crossing} 810 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=Mu5an l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 2240 600 2150 {lab=u5s}
N 600 2150 680 2150 {lab=u5s}
N 680 2100 680 2200 {lab=u5s}
N 720 2050 720 2100 {lab=vdd}
N 720 2130 720 2170 {lab=u5a}
N 720 2200 720 2350 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=Mu5p l=0.13u w=19.95u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on NMOS} 1110 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=Mu5n l=0.13u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-on, 32-unit finger gate 47 fF and 4 fF route} 1110 2190 0 0 0.15 0.15 {}
N 720 2150 980 2150 {lab=u5a}
N 980 2100 980 2200 {lab=u5a}
N 1020 2050 1020 2100 {lab=vdd}
N 1020 2130 1020 2170 {lab=u5}
N 1020 2150 1750 2150 {lab=u5}
N 1020 2200 1020 2350 {lab=vss}
C {capa.sym} 1650 2210 0 0 {name=Cu5 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 2200 0 0 0.15 0.15 {}
N 1650 2150 1650 2180 {lab=u5}
N 1650 2240 1650 2350 {lab=vss}
N 700 2050 1020 2050 {lab=vdd}
C {lab_pin.sym} 700 2050 0 0 {name=lu51 lab=vdd}
N 700 2350 1650 2350 {lab=vss}
C {lab_pin.sym} 700 2350 0 0 {name=lu52 lab=vss}

T {pull-down finger gates} -120 2450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mtd1p l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 8 into the seven selects and stage a inverters (64 fF), a light load on tx_segdrv, set with tu1 for the crossing} -100 2510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mtd1n l=0.13u w=1.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {balanced with its PMOS} -100 2770 0 0 0.15 0.15 {}
N -120 2650 -20 2650 {lab=dnb}
N -20 2600 -20 2700 {lab=dnb}
N -40 2550 20 2550 {lab=vdd}
C {lab_pin.sym} -40 2550 0 0 {name=ltd1 lab=vdd}
N 20 2550 20 2600 {lab=vdd}
N 20 2630 20 2670 {lab=da}
N 20 2700 20 2850 {lab=vss}
N -40 2850 20 2850 {lab=vss}
C {lab_pin.sym} -40 2850 0 0 {name=ltd2 lab=vss}
N 20 2650 200 2650 {lab=da}
N 200 2650 200 4780 {lab=da}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 2710 0 0 {name=Mdbgn l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 2710 0 0 {name=Mdbgp l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tied on, the delay of a code select, as wide as stage a} 190 2765 0 0 0.15 0.15 {}
N 200 2680 400 2680 {lab=da}
N 300 2740 600 2740 {lab=dbs}
C {lab_pin.sym} 260 2710 0 0 {name=ldbg1 lab=vdd}
C {lab_pin.sym} 360 2710 0 0 {name=ldbg2 lab=vss}
C {lab_pin.sym} 300 2710 0 1 {name=ldbg3 lab=vss}
C {lab_pin.sym} 400 2710 0 1 {name=ldbg4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2600 0 0 {name=Mdbap l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=Mdban l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 2740 600 2650 {lab=dbs}
N 600 2650 680 2650 {lab=dbs}
N 680 2600 680 2700 {lab=dbs}
N 720 2550 720 2600 {lab=vdd}
N 720 2630 720 2670 {lab=dba}
N 720 2700 720 2850 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=Mdbp l=0.13u w=3.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, base finger gate 15 fF and 4 fF route} 1110 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=Mdbn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 2690 0 0 0.15 0.15 {}
N 720 2650 980 2650 {lab=dba}
N 980 2600 980 2700 {lab=dba}
N 1020 2550 1020 2600 {lab=vdd}
N 1020 2630 1020 2670 {lab=db}
N 1020 2650 1750 2650 {lab=db}
N 1020 2700 1020 2850 {lab=vss}
C {capa.sym} 1650 2710 0 0 {name=Cdb value=4f m=1}
T {wire-load estimate, route to the finger} 1720 2700 0 0 0.15 0.15 {}
N 1650 2650 1650 2680 {lab=db}
N 1650 2740 1650 2850 {lab=vss}
N 700 2550 1020 2550 {lab=vdd}
C {lab_pin.sym} 700 2550 0 0 {name=ldb1 lab=vdd}
N 700 2850 1650 2850 {lab=vss}
C {lab_pin.sym} 700 2850 0 0 {name=ldb2 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 3060 0 0 {name=Md0gn l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3060 0 0 {name=Md0gp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 3165 0 0 0.15 0.15 {}
N 200 3030 400 3030 {lab=da}
N 300 3090 600 3090 {lab=d0s}
C {lab_pin.sym} 260 3060 0 0 {name=ld0g1 lab=pd0}
C {lab_pin.sym} 360 3060 0 0 {name=ld0g2 lab=pd0_b}
C {lab_pin.sym} 300 3060 0 1 {name=ld0g3 lab=vss}
C {lab_pin.sym} 400 3060 0 1 {name=ld0g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3120 0 0 {name=Md0o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 3110 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 3120 0 0 {name=ld0o1 lab=pd0_b}
C {lab_pin.sym} 500 3150 0 1 {name=ld0o2 lab=vss}
C {lab_pin.sym} 500 3120 0 1 {name=ld0o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2950 0 0 {name=Md0ap l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3050 0 0 {name=Md0an l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 3090 600 3000 {lab=d0s}
N 600 3000 680 3000 {lab=d0s}
N 680 2950 680 3050 {lab=d0s}
N 720 2900 720 2950 {lab=vdd}
N 720 2980 720 3020 {lab=d0a}
N 720 3050 720 3200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2950 0 0 {name=Md0p l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, one-unit finger gate 3.5 fF and 4 fF route} 1110 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3050 0 0 {name=Md0n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 3040 0 0 0.15 0.15 {}
N 720 3000 980 3000 {lab=d0a}
N 980 2950 980 3050 {lab=d0a}
N 1020 2900 1020 2950 {lab=vdd}
N 1020 2980 1020 3020 {lab=d0}
N 1020 3000 1750 3000 {lab=d0}
N 1020 3050 1020 3200 {lab=vss}
C {capa.sym} 1650 3060 0 0 {name=Cd0 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 3050 0 0 0.15 0.15 {}
N 1650 3000 1650 3030 {lab=d0}
N 1650 3090 1650 3200 {lab=vss}
N 700 2900 1020 2900 {lab=vdd}
C {lab_pin.sym} 700 2900 0 0 {name=ld01 lab=vdd}
N 700 3200 1650 3200 {lab=vss}
C {lab_pin.sym} 700 3200 0 0 {name=ld02 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 3410 0 0 {name=Md1gn l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3410 0 0 {name=Md1gp l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 3515 0 0 0.15 0.15 {}
N 200 3380 400 3380 {lab=da}
N 300 3440 600 3440 {lab=d1s}
C {lab_pin.sym} 260 3410 0 0 {name=ld1g1 lab=pd1}
C {lab_pin.sym} 360 3410 0 0 {name=ld1g2 lab=pd1_b}
C {lab_pin.sym} 300 3410 0 1 {name=ld1g3 lab=vss}
C {lab_pin.sym} 400 3410 0 1 {name=ld1g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3470 0 0 {name=Md1o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 3460 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 3470 0 0 {name=ld1o1 lab=pd1_b}
C {lab_pin.sym} 500 3500 0 1 {name=ld1o2 lab=vss}
C {lab_pin.sym} 500 3470 0 1 {name=ld1o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3300 0 0 {name=Md1ap l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 3290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3400 0 0 {name=Md1an l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 3440 600 3350 {lab=d1s}
N 600 3350 680 3350 {lab=d1s}
N 680 3300 680 3400 {lab=d1s}
N 720 3250 720 3300 {lab=vdd}
N 720 3330 720 3370 {lab=d1a}
N 720 3400 720 3550 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3300 0 0 {name=Md1p l=0.13u w=2.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, two-unit finger gate 6.9 fF and 4 fF route} 1110 3290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3400 0 0 {name=Md1n l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 3390 0 0 0.15 0.15 {}
N 720 3350 980 3350 {lab=d1a}
N 980 3300 980 3400 {lab=d1a}
N 1020 3250 1020 3300 {lab=vdd}
N 1020 3330 1020 3370 {lab=d1}
N 1020 3350 1750 3350 {lab=d1}
N 1020 3400 1020 3550 {lab=vss}
C {capa.sym} 1650 3410 0 0 {name=Cd1 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 3400 0 0 0.15 0.15 {}
N 1650 3350 1650 3380 {lab=d1}
N 1650 3440 1650 3550 {lab=vss}
N 700 3250 1020 3250 {lab=vdd}
C {lab_pin.sym} 700 3250 0 0 {name=ld11 lab=vdd}
N 700 3550 1650 3550 {lab=vss}
C {lab_pin.sym} 700 3550 0 0 {name=ld12 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 3760 0 0 {name=Md2gn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 3760 0 0 {name=Md2gp l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 3865 0 0 0.15 0.15 {}
N 200 3730 400 3730 {lab=da}
N 300 3790 600 3790 {lab=d2s}
C {lab_pin.sym} 260 3760 0 0 {name=ld2g1 lab=pd2}
C {lab_pin.sym} 360 3760 0 0 {name=ld2g2 lab=pd2_b}
C {lab_pin.sym} 300 3760 0 1 {name=ld2g3 lab=vss}
C {lab_pin.sym} 400 3760 0 1 {name=ld2g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3820 0 0 {name=Md2o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 3810 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 3820 0 0 {name=ld2o1 lab=pd2_b}
C {lab_pin.sym} 500 3850 0 1 {name=ld2o2 lab=vss}
C {lab_pin.sym} 500 3820 0 1 {name=ld2o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3650 0 0 {name=Md2ap l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3750 0 0 {name=Md2an l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 3790 600 3700 {lab=d2s}
N 600 3700 680 3700 {lab=d2s}
N 680 3650 680 3750 {lab=d2s}
N 720 3600 720 3650 {lab=vdd}
N 720 3680 720 3720 {lab=d2a}
N 720 3750 720 3900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3650 0 0 {name=Md2p l=0.13u w=3.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, four-unit finger gate 14 fF and 4 fF route} 1110 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3750 0 0 {name=Md2n l=0.13u w=3.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 3740 0 0 0.15 0.15 {}
N 720 3700 980 3700 {lab=d2a}
N 980 3650 980 3750 {lab=d2a}
N 1020 3600 1020 3650 {lab=vdd}
N 1020 3680 1020 3720 {lab=d2}
N 1020 3700 1750 3700 {lab=d2}
N 1020 3750 1020 3900 {lab=vss}
C {capa.sym} 1650 3760 0 0 {name=Cd2 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 3750 0 0 0.15 0.15 {}
N 1650 3700 1650 3730 {lab=d2}
N 1650 3790 1650 3900 {lab=vss}
N 700 3600 1020 3600 {lab=vdd}
C {lab_pin.sym} 700 3600 0 0 {name=ld21 lab=vdd}
N 700 3900 1650 3900 {lab=vss}
C {lab_pin.sym} 700 3900 0 0 {name=ld22 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 4110 0 0 {name=Md3gn l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4110 0 0 {name=Md3gp l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 4215 0 0 0.15 0.15 {}
N 200 4080 400 4080 {lab=da}
N 300 4140 600 4140 {lab=d3s}
C {lab_pin.sym} 260 4110 0 0 {name=ld3g1 lab=pd3}
C {lab_pin.sym} 360 4110 0 0 {name=ld3g2 lab=pd3_b}
C {lab_pin.sym} 300 4110 0 1 {name=ld3g3 lab=vss}
C {lab_pin.sym} 400 4110 0 1 {name=ld3g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4170 0 0 {name=Md3o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 4160 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 4170 0 0 {name=ld3o1 lab=pd3_b}
C {lab_pin.sym} 500 4200 0 1 {name=ld3o2 lab=vss}
C {lab_pin.sym} 500 4170 0 1 {name=ld3o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4000 0 0 {name=Md3ap l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4100 0 0 {name=Md3an l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 4140 600 4050 {lab=d3s}
N 600 4050 680 4050 {lab=d3s}
N 680 4000 680 4100 {lab=d3s}
N 720 3950 720 4000 {lab=vdd}
N 720 4030 720 4070 {lab=d3a}
N 720 4100 720 4250 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4000 0 0 {name=Md3p l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, eight-unit finger gate 28 fF and 4 fF route} 1110 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4100 0 0 {name=Md3n l=0.13u w=6.55u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 4090 0 0 0.15 0.15 {}
N 720 4050 980 4050 {lab=d3a}
N 980 4000 980 4100 {lab=d3a}
N 1020 3950 1020 4000 {lab=vdd}
N 1020 4030 1020 4070 {lab=d3}
N 1020 4050 1750 4050 {lab=d3}
N 1020 4100 1020 4250 {lab=vss}
C {capa.sym} 1650 4110 0 0 {name=Cd3 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 4100 0 0 0.15 0.15 {}
N 1650 4050 1650 4080 {lab=d3}
N 1650 4140 1650 4250 {lab=vss}
N 700 3950 1020 3950 {lab=vdd}
C {lab_pin.sym} 700 3950 0 0 {name=ld31 lab=vdd}
N 700 4250 1650 4250 {lab=vss}
C {lab_pin.sym} 700 4250 0 0 {name=ld32 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 4460 0 0 {name=Md4gn l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4460 0 0 {name=Md4gp l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 4565 0 0 0.15 0.15 {}
N 200 4430 400 4430 {lab=da}
N 300 4490 600 4490 {lab=d4s}
C {lab_pin.sym} 260 4460 0 0 {name=ld4g1 lab=pd4}
C {lab_pin.sym} 360 4460 0 0 {name=ld4g2 lab=pd4_b}
C {lab_pin.sym} 300 4460 0 1 {name=ld4g3 lab=vss}
C {lab_pin.sym} 400 4460 0 1 {name=ld4g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4520 0 0 {name=Md4o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 4510 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 4520 0 0 {name=ld4o1 lab=pd4_b}
C {lab_pin.sym} 500 4550 0 1 {name=ld4o2 lab=vss}
C {lab_pin.sym} 500 4520 0 1 {name=ld4o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4350 0 0 {name=Md4ap l=0.13u w=3.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4450 0 0 {name=Md4an l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 4490 600 4400 {lab=d4s}
N 600 4400 680 4400 {lab=d4s}
N 680 4350 680 4450 {lab=d4s}
N 720 4300 720 4350 {lab=vdd}
N 720 4380 720 4420 {lab=d4a}
N 720 4450 720 4600 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4350 0 0 {name=Md4p l=0.13u w=11.2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, 16-unit finger gate 55 fF and 4 fF route} 1110 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4450 0 0 {name=Md4n l=0.13u w=12.35u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 4440 0 0 0.15 0.15 {}
N 720 4400 980 4400 {lab=d4a}
N 980 4350 980 4450 {lab=d4a}
N 1020 4300 1020 4350 {lab=vdd}
N 1020 4380 1020 4420 {lab=d4}
N 1020 4400 1750 4400 {lab=d4}
N 1020 4450 1020 4600 {lab=vss}
C {capa.sym} 1650 4460 0 0 {name=Cd4 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 4450 0 0 0.15 0.15 {}
N 1650 4400 1650 4430 {lab=d4}
N 1650 4490 1650 4600 {lab=vss}
N 700 4300 1020 4300 {lab=vdd}
C {lab_pin.sym} 700 4300 0 0 {name=ld41 lab=vdd}
N 700 4600 1650 4600 {lab=vss}
C {lab_pin.sym} 700 4600 0 0 {name=ld42 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 4810 0 0 {name=Md5gn l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 4810 0 0 {name=Md5gp l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {code select, as wide as stage a} 190 4915 0 0 0.15 0.15 {}
N 200 4780 400 4780 {lab=da}
N 300 4840 600 4840 {lab=d5s}
C {lab_pin.sym} 260 4810 0 0 {name=ld5g1 lab=pd5}
C {lab_pin.sym} 360 4810 0 0 {name=ld5g2 lab=pd5_b}
C {lab_pin.sym} 300 4810 0 1 {name=ld5g3 lab=vss}
C {lab_pin.sym} 400 4810 0 1 {name=ld5g4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4870 0 0 {name=Md5o l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the finger off while its code bit is low} 530 4860 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 4870 0 0 {name=ld5o1 lab=pd5_b}
C {lab_pin.sym} 500 4900 0 1 {name=ld5o2 lab=vss}
C {lab_pin.sym} 500 4870 0 1 {name=ld5o3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4700 0 0 {name=Md5ap l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage a, fanout 4 into the last inverter, set with the pull-up for the leg's crossing} 810 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4800 0 0 {name=Md5an l=0.13u w=3.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 4840 600 4750 {lab=d5s}
N 600 4750 680 4750 {lab=d5s}
N 680 4700 680 4800 {lab=d5s}
N 720 4650 720 4700 {lab=vdd}
N 720 4730 720 4770 {lab=d5a}
N 720 4800 720 4950 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 4700 0 0 {name=Md5p l=0.13u w=21.65u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turn-on, 32-unit finger gate 110 fF and 4 fF route} 1110 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4800 0 0 {name=Md5n l=0.13u w=23.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turn-off, 2.1 times the strength of the turn-on PMOS} 1110 4790 0 0 0.15 0.15 {}
N 720 4750 980 4750 {lab=d5a}
N 980 4700 980 4800 {lab=d5a}
N 1020 4650 1020 4700 {lab=vdd}
N 1020 4730 1020 4770 {lab=d5}
N 1020 4750 1750 4750 {lab=d5}
N 1020 4800 1020 4950 {lab=vss}
C {capa.sym} 1650 4810 0 0 {name=Cd5 value=4f m=1}
T {wire-load estimate, route to the finger} 1720 4800 0 0 0.15 0.15 {}
N 1650 4750 1650 4780 {lab=d5}
N 1650 4840 1650 4950 {lab=vss}
N 700 4650 1020 4650 {lab=vdd}
C {lab_pin.sym} 700 4650 0 0 {name=ld51 lab=vdd}
N 700 4950 1650 4950 {lab=vss}
C {lab_pin.sym} 700 4950 0 0 {name=ld52 lab=vss}

T {code complements for the selects, static} -120 5700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5800 0 0 {name=Mpu0bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 5900 0 0 {name=Mpu0bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, the code is static} 330 5960 0 0 0.15 0.15 {}
N 200 5850 280 5850 {lab=pu0}
N 280 5800 280 5900 {lab=pu0}
N 320 5750 320 5800 {lab=vdd}
N 320 5830 320 5870 {lab=pu0_b}
N 320 5850 400 5850 {lab=pu0_b}
C {lab_pin.sym} 400 5850 0 1 {name=lc0 lab=pu0_b}
N 320 5900 320 6050 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 5800 0 0 {name=Mpu1bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 5900 0 0 {name=Mpu1bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 550 5850 630 5850 {lab=pu1}
N 630 5800 630 5900 {lab=pu1}
N 670 5750 670 5800 {lab=vdd}
N 670 5830 670 5870 {lab=pu1_b}
N 670 5850 750 5850 {lab=pu1_b}
C {lab_pin.sym} 750 5850 0 1 {name=lc1 lab=pu1_b}
N 670 5900 670 6050 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 5800 0 0 {name=Mpu2bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5900 0 0 {name=Mpu2bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 5850 980 5850 {lab=pu2}
N 980 5800 980 5900 {lab=pu2}
N 1020 5750 1020 5800 {lab=vdd}
N 1020 5830 1020 5870 {lab=pu2_b}
N 1020 5850 1100 5850 {lab=pu2_b}
C {lab_pin.sym} 1100 5850 0 1 {name=lc2 lab=pu2_b}
N 1020 5900 1020 6050 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 5800 0 0 {name=Mpu3bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 5900 0 0 {name=Mpu3bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1250 5850 1330 5850 {lab=pu3}
N 1330 5800 1330 5900 {lab=pu3}
N 1370 5750 1370 5800 {lab=vdd}
N 1370 5830 1370 5870 {lab=pu3_b}
N 1370 5850 1450 5850 {lab=pu3_b}
C {lab_pin.sym} 1450 5850 0 1 {name=lc3 lab=pu3_b}
N 1370 5900 1370 6050 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 5800 0 0 {name=Mpu4bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 5900 0 0 {name=Mpu4bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 5850 1680 5850 {lab=pu4}
N 1680 5800 1680 5900 {lab=pu4}
N 1720 5750 1720 5800 {lab=vdd}
N 1720 5830 1720 5870 {lab=pu4_b}
N 1720 5850 1800 5850 {lab=pu4_b}
C {lab_pin.sym} 1800 5850 0 1 {name=lc4 lab=pu4_b}
N 1720 5900 1720 6050 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 5800 0 0 {name=Mpu5bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 5900 0 0 {name=Mpu5bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1950 5850 2030 5850 {lab=pu5}
N 2030 5800 2030 5900 {lab=pu5}
N 2070 5750 2070 5800 {lab=vdd}
N 2070 5830 2070 5870 {lab=pu5_b}
N 2070 5850 2150 5850 {lab=pu5_b}
C {lab_pin.sym} 2150 5850 0 1 {name=lc5 lab=pu5_b}
N 2070 5900 2070 6050 {lab=vss}
N 180 5750 2070 5750 {lab=vdd}
C {lab_pin.sym} 180 5750 0 0 {name=lc6 lab=vdd}
N 180 6050 2070 6050 {lab=vss}
C {lab_pin.sym} 180 6050 0 0 {name=lc7 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 6150 0 0 {name=Mpd0bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 6250 0 0 {name=Mpd0bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, the code is static} 330 6310 0 0 0.15 0.15 {}
N 200 6200 280 6200 {lab=pd0}
N 280 6150 280 6250 {lab=pd0}
N 320 6100 320 6150 {lab=vdd}
N 320 6180 320 6220 {lab=pd0_b}
N 320 6200 400 6200 {lab=pd0_b}
C {lab_pin.sym} 400 6200 0 1 {name=lc10 lab=pd0_b}
N 320 6250 320 6400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 6150 0 0 {name=Mpd1bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 6250 0 0 {name=Mpd1bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 550 6200 630 6200 {lab=pd1}
N 630 6150 630 6250 {lab=pd1}
N 670 6100 670 6150 {lab=vdd}
N 670 6180 670 6220 {lab=pd1_b}
N 670 6200 750 6200 {lab=pd1_b}
C {lab_pin.sym} 750 6200 0 1 {name=lc11 lab=pd1_b}
N 670 6250 670 6400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 6150 0 0 {name=Mpd2bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6250 0 0 {name=Mpd2bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 6200 980 6200 {lab=pd2}
N 980 6150 980 6250 {lab=pd2}
N 1020 6100 1020 6150 {lab=vdd}
N 1020 6180 1020 6220 {lab=pd2_b}
N 1020 6200 1100 6200 {lab=pd2_b}
C {lab_pin.sym} 1100 6200 0 1 {name=lc12 lab=pd2_b}
N 1020 6250 1020 6400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 6150 0 0 {name=Mpd3bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 6250 0 0 {name=Mpd3bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1250 6200 1330 6200 {lab=pd3}
N 1330 6150 1330 6250 {lab=pd3}
N 1370 6100 1370 6150 {lab=vdd}
N 1370 6180 1370 6220 {lab=pd3_b}
N 1370 6200 1450 6200 {lab=pd3_b}
C {lab_pin.sym} 1450 6200 0 1 {name=lc13 lab=pd3_b}
N 1370 6250 1370 6400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 6150 0 0 {name=Mpd4bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 6250 0 0 {name=Mpd4bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 6200 1680 6200 {lab=pd4}
N 1680 6150 1680 6250 {lab=pd4}
N 1720 6100 1720 6150 {lab=vdd}
N 1720 6180 1720 6220 {lab=pd4_b}
N 1720 6200 1800 6200 {lab=pd4_b}
C {lab_pin.sym} 1800 6200 0 1 {name=lc14 lab=pd4_b}
N 1720 6250 1720 6400 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 6150 0 0 {name=Mpd5bp l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 6250 0 0 {name=Mpd5bn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1950 6200 2030 6200 {lab=pd5}
N 2030 6150 2030 6250 {lab=pd5}
N 2070 6100 2070 6150 {lab=vdd}
N 2070 6180 2070 6220 {lab=pd5_b}
N 2070 6200 2150 6200 {lab=pd5_b}
C {lab_pin.sym} 2150 6200 0 1 {name=lc15 lab=pd5_b}
N 2070 6250 2070 6400 {lab=vss}
N 180 6100 2070 6100 {lab=vdd}
C {lab_pin.sym} 180 6100 0 0 {name=lc16 lab=vdd}
N 180 6400 2070 6400 {lab=vss}
C {lab_pin.sym} 180 6400 0 0 {name=lc17 lab=vss}
