v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_predrv_fixed: pre-driver of an untrimmed segment (s2a, s2b and s1), sized for the s2 gates} -120 -300 0 0 0.4 0.4 {}
T {Turn-on devices of the data chains are sized so that a finger turns on close to the time the opposite finger turns off. The shunt chains turn on fast and off slowly, because a shunt that overlaps its own leg only drives vmid.} -120 -250 0 0 0.25 0.25 {}
T {A unit in the last gate is its load (gate plus route) divided by 10 fF per um of NMOS drive.} -120 -220 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mtu1n l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100% of its fanout size, up1 falls in step with dn1 rising} 110 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtu1p l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 into tu2} 110 -10 0 0 0.15 0.15 {}
N -120 50 -20 50 {lab=up}
N -20 0 -20 100 {lab=up}
N 20 -50 20 0 {lab=vdd}
N 20 30 20 70 {}
N 20 100 20 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=Mtu2n l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 4 into the NAND, 24 fF} 560 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=Mtu2p l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {90% of its fanout size, the pull-up turns on as the pull-down turns off} 560 -10 0 0 0.15 0.15 {}
N 20 50 430 50 {}
N 430 0 430 100 {}
N 470 -50 470 0 {lab=vdd}
N 470 30 470 70 {}
N 470 100 470 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mun0 l=0.13u w=8.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s2 pull-up gate 29 fF and 4 fF route, 2 units for the 2-stack, 27% wider for the turn-on edge} 1010 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mun1 l=0.13u w=8.3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lower half of the stack, gate tied on, 27% wider for the turn-on edge} 1010 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mup0 l=0.13u w=8.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, the finger turns off first} 1010 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=Mup1 l=0.13u w=8.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tied off, matches the trimmed NAND} 1450 -10 0 0 0.15 0.15 {}
N 470 50 880 50 {}
N 880 0 880 100 {}
N 920 -50 920 0 {lab=vdd}
N 1370 -50 1370 0 {lab=vdd}
N 1330 0 1330 -50 {lab=vdd}
N 920 30 920 70 {lab=u}
N 920 50 1750 50 {lab=u}
N 1370 30 1370 50 {lab=u}
N 920 130 920 170 {}
N 920 200 920 250 {lab=vss}
N 920 100 940 100 {lab=vss}
N 940 100 940 250 {lab=vss}
N 860 200 880 200 {lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l1 lab=vdd}
C {capa.sym} 1650 110 0 0 {name=Cu value=4f m=1}
T {wire-load estimate, route to the s2 pull-up} 1720 100 0 0 0.15 0.15 {}
N 1650 50 1650 80 {lab=u}
N 1650 140 1650 250 {lab=vss}
N -40 -50 1370 -50 {lab=vdd}
N -40 250 1650 250 {lab=vss}

T {pull-down finger gate} -120 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mtd1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, fanout 4 into td2} 110 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=Mtd1p l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, dn1 rises late} 110 490 0 0 0.15 0.15 {}
N -120 550 -20 550 {lab=dnb}
N -20 500 -20 600 {lab=dnb}
N 20 350 20 500 {lab=vdd}
N 20 530 20 570 {}
N 20 600 20 650 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=Mtd2n l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {64% of its fanout size, the pull-down turns on as the pull-up turns off} 560 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=Mtd2p l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 5 into the NOR, so the pull-down chain keeps pace with the slower pull-up chain} 560 490 0 0 0.15 0.15 {}
N 20 550 430 550 {}
N 430 500 430 600 {}
N 470 350 470 500 {lab=vdd}
N 470 530 470 570 {}
N 470 600 470 650 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=Mdp0 l=0.13u w=5.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s2 pull-down gate 10 fF and 4 fF route, 4 units for the PMOS 2-stack} 1010 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mdp1 l=0.13u w=5.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper half of the stack, gate tied on} 1010 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mdn0 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, the finger turns off first} 1010 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 600 0 0 {name=Mdn1 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied off, matches the trimmed NOR} 1450 590 0 0 0.15 0.15 {}
N 470 550 880 550 {}
N 880 500 880 600 {}
N 920 350 920 400 {lab=vdd}
N 920 430 920 470 {}
N 920 500 940 500 {lab=vdd}
N 940 500 940 350 {lab=vdd}
N 860 400 880 400 {lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l2 lab=vss}
N 920 530 920 570 {lab=d}
N 920 550 1750 550 {lab=d}
N 1370 550 1370 570 {lab=d}
N 920 600 920 650 {lab=vss}
N 1370 600 1370 650 {lab=vss}
N 1330 600 1330 650 {lab=vss}
C {capa.sym} 1650 610 0 0 {name=Cd value=4f m=1}
T {wire-load estimate, route to the s2 pull-down} 1720 600 0 0 0.15 0.15 {}
N 1650 550 1650 580 {lab=d}
N 1650 640 1650 650 {lab=vss}
N -40 350 940 350 {lab=vdd}
C {lab_pin.sym} -40 350 0 0 {name=l3 lab=vdd}
N -40 650 1650 650 {lab=vss}
C {lab_pin.sym} -40 650 0 0 {name=l4 lab=vss}

T {shunt PMOS gate} -120 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=Mts1n l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, sx1 falls at once, so the shunt turns on with the leg's turn-off} 110 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mts1p l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weaker, a late shunt turn-off only overlaps the next drive into vmid} 110 840 0 0 0.15 0.15 {}
N -120 900 -20 900 {lab=sh}
N -20 850 -20 950 {lab=sh}
N 20 800 20 850 {lab=vdd}
N 20 880 20 920 {}
N 20 950 20 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 950 0 0 {name=Mts2n l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 4 into ts3, 86 fF} 560 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 850 0 0 {name=Mts2p l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, sx2 rises late} 560 840 0 0 0.15 0.15 {}
N 20 900 430 900 {}
N 430 850 430 950 {}
N 470 800 470 850 {lab=vdd}
N 470 880 470 920 {}
N 470 950 470 1000 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=Mts3n l=0.13u w=15.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s2 shunt gate 144 fF and 10 fF route, pulls sp low to open it} 1010 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 850 0 0 {name=Mts3p l=0.13u w=38.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, closes the PMOS shunt gate fast} 1010 840 0 0 0.15 0.15 {}
N 470 900 880 900 {}
N 880 850 880 950 {}
N 920 800 920 850 {lab=vdd}
N 920 880 920 920 {lab=sp}
N 920 900 1750 900 {lab=sp}
N 920 950 920 1000 {lab=vss}
C {capa.sym} 1650 960 0 0 {name=Csp value=10f m=1}
T {wire-load estimate, route to the shunt PMOS} 1720 950 0 0 0.15 0.15 {}
N 1650 900 1650 930 {lab=sp}
N 1650 990 1650 1000 {lab=vss}
N -40 800 920 800 {lab=vdd}
C {lab_pin.sym} -40 800 0 0 {name=l5 lab=vdd}
N -40 1000 1650 1000 {lab=vss}
C {lab_pin.sym} -40 1000 0 0 {name=l6 lab=vss}

T {shunt NMOS gate} -120 1070 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mtt1n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weaker, a late shunt turn-off only overlaps the next drive into vmid} 110 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mtt1p l=0.13u w=2.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, tx1 rises at once, so the shunt turns on with the leg's turn-off} 110 1190 0 0 0.15 0.15 {}
N -120 1250 -20 1250 {lab=shb}
N -20 1200 -20 1300 {lab=shb}
N 20 1150 20 1200 {lab=vdd}
N 20 1230 20 1270 {}
N 20 1300 20 1350 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1300 0 0 {name=Mtt2n l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, tx2 falls late} 560 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1200 0 0 {name=Mtt2p l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 4 into tt3, 86 fF} 560 1190 0 0 0.15 0.15 {}
N 20 1250 430 1250 {}
N 430 1200 430 1300 {}
N 470 1150 470 1200 {lab=vdd}
N 470 1230 470 1270 {}
N 470 1300 470 1350 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Mtt3n l=0.13u w=23.1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, closes the NMOS shunt gate fast} 1010 1290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mtt3p l=0.13u w=30.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units, pulls sn high to open the NMOS shunt gate} 1010 1190 0 0 0.15 0.15 {}
N 470 1250 880 1250 {}
N 880 1200 880 1300 {}
N 920 1150 920 1200 {lab=vdd}
N 920 1230 920 1270 {lab=sn}
N 920 1250 1750 1250 {lab=sn}
N 920 1300 920 1350 {lab=vss}
C {capa.sym} 1650 1310 0 0 {name=Csn value=10f m=1}
T {wire-load estimate, route to the shunt NMOS} 1720 1300 0 0 0.15 0.15 {}
N 1650 1250 1650 1280 {lab=sn}
N 1650 1340 1650 1350 {lab=vss}
N -40 1150 920 1150 {lab=vdd}
C {lab_pin.sym} -40 1150 0 0 {name=l7 lab=vdd}
N -40 1350 1650 1350 {lab=vss}
C {lab_pin.sym} -40 1350 0 0 {name=l8 lab=vss}
