v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_predrv_trim8: pre-driver of s8, sized for its fingers (about half of s15) and its shunt gate} -120 -300 0 0 0.4 0.4 {}
T {Each code bit gates its own finger, and the base fingers ub and db are always enabled.} -120 -250 0 0 0.25 0.25 {}
T {Turn-on devices of the data chains are sized so that a finger turns on close to the time the opposite finger turns off. The shunt chains turn on fast and off slowly, because a shunt that overlaps its own leg only drives vmid. The first two stages run at fanout 5 to keep the inputs small.} -120 -220 0 0 0.25 0.25 {}
T {A unit in the last gate is its load (gate plus route) divided by 10 fF per um of NMOS drive.} -120 -190 0 0 0.25 0.25 {}
C {ipin.sym} -120 50 0 0 {name=p1 lab=up}
C {ipin.sym} -120 2650 0 0 {name=p2 lab=dnb}
C {ipin.sym} -120 5100 0 0 {name=p3 lab=sh}
C {ipin.sym} -120 5450 0 0 {name=p4 lab=shb}
C {ipin.sym} 1290 350 0 0 {name=p5 lab=pu0}
C {ipin.sym} 1290 700 0 0 {name=p6 lab=pu1}
C {ipin.sym} 1290 1050 0 0 {name=p7 lab=pu2}
C {ipin.sym} 1290 1400 0 0 {name=p8 lab=pu3}
C {ipin.sym} 1290 1750 0 0 {name=p9 lab=pu4}
C {ipin.sym} 1290 2100 0 0 {name=p10 lab=pu5}
C {ipin.sym} 180 3000 0 0 {name=p11 lab=pd0}
C {ipin.sym} 180 3350 0 0 {name=p12 lab=pd1}
C {ipin.sym} 180 3700 0 0 {name=p13 lab=pd2}
C {ipin.sym} 180 4050 0 0 {name=p14 lab=pd3}
C {ipin.sym} 180 4400 0 0 {name=p15 lab=pd4}
C {ipin.sym} 180 4750 0 0 {name=p16 lab=pd5}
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
C {opin.sym} 1750 5450 0 0 {name=p31 lab=sn}
C {opin.sym} 1750 5100 0 0 {name=p32 lab=sp}
C {iopin.sym} -40 -50 0 1 {name=p33 lab=vdd}
C {iopin.sym} -40 250 0 1 {name=p34 lab=vss}

T {pull-up finger gates} -120 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mtu1n l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {96% of its fanout size, up1 falls in step with dn1 rising} 110 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtu1p l=0.13u w=1.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 5 into tu2, as in the s15 pre-driver} 110 -10 0 0 0.15 0.15 {}
N -120 50 -20 50 {lab=up}
N -20 0 -20 100 {lab=up}
N 20 -50 20 0 {lab=vdd}
N 20 30 20 70 {}
N 20 100 20 250 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=Mtu2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into seven NANDs, 67 fF} 560 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=Mtu2p l=0.13u w=5.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {87% of its fanout size, the pull-up turns on as the pull-down turns off} 560 -10 0 0 0.15 0.15 {}
N 20 50 430 50 {}
N 430 0 430 100 {}
N 470 -50 470 0 {lab=vdd}
N 470 30 470 70 {}
N 470 100 470 250 {lab=vss}
N -40 -50 1370 -50 {lab=vdd}
N -40 250 470 250 {lab=vss}
N 760 50 760 2150 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mubn0 l=0.13u w=4.95u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s8 base gate 19 fF and 4 fF route, 2 units for the 2-stack, 6% wider for the turn-on edge} 1010 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mubn1 l=0.13u w=4.95u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lower half of the stack, gate tied on, 6% wider for the turn-on edge} 1010 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mubp0 l=0.13u w=5.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, the base turns off first} 1010 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=Mubp1 l=0.13u w=5.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tied off, base always enabled} 1450 -10 0 0 0.15 0.15 {}
C {capa.sym} 1650 110 0 0 {name=Cub value=4f m=1}
T {wire-load estimate, route to the base finger} 1720 100 0 0 0.15 0.15 {}
N 470 50 880 50 {}
N 880 0 880 100 {}
N 920 -50 920 0 {lab=vdd}
N 1370 -50 1370 0 {lab=vdd}
N 1330 0 1330 -50 {lab=vdd}
N 920 30 920 70 {lab=ub}
N 920 50 1750 50 {lab=ub}
N 1370 30 1370 50 {lab=ub}
N 920 130 920 170 {}
N 920 200 920 250 {lab=vss}
N 920 100 940 100 {lab=vss}
N 940 100 940 250 {lab=vss}
N 860 200 880 200 {lab=vdd}
C {lab_pin.sym} 860 200 0 0 {name=l1 lab=vdd}
N 1650 50 1650 80 {lab=ub}
N 1650 140 1650 250 {lab=vss}
N 900 250 1650 250 {lab=vss}
C {lab_pin.sym} 900 250 0 0 {name=l2 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=Mu0n0 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 gate 0.7 fF, the 4 fF route dominates, 11% wider for the turn-on edge} 1010 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=Mu0n1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu0, 11% wider for the turn-on edge} 1010 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=Mu0p0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, off edge first} 1010 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 350 0 0 {name=Mu0p1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pu0 low parks the finger off} 1450 340 0 0 0.15 0.15 {}
C {capa.sym} 1650 460 0 0 {name=Cu0 value=4f m=1}
T {wire-load estimate, bit 0 route} 1720 450 0 0 0.15 0.15 {}
N 760 400 880 400 {}
N 880 350 880 450 {}
N 920 300 920 350 {lab=vdd}
N 1370 300 1370 350 {lab=vdd}
N 1290 350 1330 350 {lab=pu0}
N 920 380 920 420 {lab=u0}
N 920 400 1750 400 {lab=u0}
N 1370 380 1370 400 {lab=u0}
N 920 480 920 520 {}
N 920 550 920 600 {lab=vss}
N 920 450 940 450 {lab=vss}
N 940 450 940 600 {lab=vss}
N 860 550 880 550 {lab=pu0}
C {lab_pin.sym} 860 550 0 0 {name=l3 lab=pu0}
N 1650 400 1650 430 {lab=u0}
N 1650 490 1650 600 {lab=vss}
N 900 300 1370 300 {lab=vdd}
C {lab_pin.sym} 900 300 0 0 {name=l4 lab=vdd}
N 900 600 1650 600 {lab=vss}
C {lab_pin.sym} 900 600 0 0 {name=l5 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Mu1n0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 gate 1.4 fF and 4 fF route, 9% wider for the turn-on edge} 1010 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mu1n1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu1, 9% wider for the turn-on edge} 1010 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=Mu1p0 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units} 1010 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 700 0 0 {name=Mu1p1 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as its partner} 1450 690 0 0 0.15 0.15 {}
C {capa.sym} 1650 810 0 0 {name=Cu1 value=4f m=1}
T {wire-load estimate, bit 1 route} 1720 800 0 0 0.15 0.15 {}
N 760 750 880 750 {}
N 880 700 880 800 {}
N 920 650 920 700 {lab=vdd}
N 1370 650 1370 700 {lab=vdd}
N 1290 700 1330 700 {lab=pu1}
N 920 730 920 770 {lab=u1}
N 920 750 1750 750 {lab=u1}
N 1370 730 1370 750 {lab=u1}
N 920 830 920 870 {}
N 920 900 920 950 {lab=vss}
N 920 800 940 800 {lab=vss}
N 940 800 940 950 {lab=vss}
N 860 900 880 900 {lab=pu1}
C {lab_pin.sym} 860 900 0 0 {name=l6 lab=pu1}
N 1650 750 1650 780 {lab=u1}
N 1650 840 1650 950 {lab=vss}
N 900 650 1370 650 {lab=vdd}
C {lab_pin.sym} 900 650 0 0 {name=l7 lab=vdd}
N 900 950 1650 950 {lab=vss}
C {lab_pin.sym} 900 950 0 0 {name=l8 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1150 0 0 {name=Mu2n0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 gate 2.9 fF and 4 fF route, 7% wider for the turn-on edge} 1010 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=Mu2n1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu2, 7% wider for the turn-on edge} 1010 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1050 0 0 {name=Mu2p0 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units} 1010 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1050 0 0 {name=Mu2p1 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as its partner} 1450 1040 0 0 0.15 0.15 {}
C {capa.sym} 1650 1160 0 0 {name=Cu2 value=4f m=1}
T {wire-load estimate, bit 2 route} 1720 1150 0 0 0.15 0.15 {}
N 760 1100 880 1100 {}
N 880 1050 880 1150 {}
N 920 1000 920 1050 {lab=vdd}
N 1370 1000 1370 1050 {lab=vdd}
N 1290 1050 1330 1050 {lab=pu2}
N 920 1080 920 1120 {lab=u2}
N 920 1100 1750 1100 {lab=u2}
N 1370 1080 1370 1100 {lab=u2}
N 920 1180 920 1220 {}
N 920 1250 920 1300 {lab=vss}
N 920 1150 940 1150 {lab=vss}
N 940 1150 940 1300 {lab=vss}
N 860 1250 880 1250 {lab=pu2}
C {lab_pin.sym} 860 1250 0 0 {name=l9 lab=pu2}
N 1650 1100 1650 1130 {lab=u2}
N 1650 1190 1650 1300 {lab=vss}
N 900 1000 1370 1000 {lab=vdd}
C {lab_pin.sym} 900 1000 0 0 {name=l10 lab=vdd}
N 900 1300 1650 1300 {lab=vss}
C {lab_pin.sym} 900 1300 0 0 {name=l11 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=Mu3n0 l=0.13u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 gate 5.7 fF and 4 fF route, 5% wider for the turn-on edge} 1010 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mu3n1 l=0.13u w=2.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu3, 5% wider for the turn-on edge} 1010 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mu3p0 l=0.13u w=2.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units} 1010 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=Mu3p1 l=0.13u w=2.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as its partner} 1450 1390 0 0 0.15 0.15 {}
C {capa.sym} 1650 1510 0 0 {name=Cu3 value=4f m=1}
T {wire-load estimate, bit 3 route} 1720 1500 0 0 0.15 0.15 {}
N 760 1450 880 1450 {}
N 880 1400 880 1500 {}
N 920 1350 920 1400 {lab=vdd}
N 1370 1350 1370 1400 {lab=vdd}
N 1290 1400 1330 1400 {lab=pu3}
N 920 1430 920 1470 {lab=u3}
N 920 1450 1750 1450 {lab=u3}
N 1370 1430 1370 1450 {lab=u3}
N 920 1530 920 1570 {}
N 920 1600 920 1650 {lab=vss}
N 920 1500 940 1500 {lab=vss}
N 940 1500 940 1650 {lab=vss}
N 860 1600 880 1600 {lab=pu3}
C {lab_pin.sym} 860 1600 0 0 {name=l12 lab=pu3}
N 1650 1450 1650 1480 {lab=u3}
N 1650 1540 1650 1650 {lab=vss}
N 900 1350 1370 1350 {lab=vdd}
C {lab_pin.sym} 900 1350 0 0 {name=l13 lab=vdd}
N 900 1650 1650 1650 {lab=vss}
C {lab_pin.sym} 900 1650 0 0 {name=l14 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=Mu4n0 l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 gate 11 fF and 4 fF route, 6% wider for the turn-on edge} 1010 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1950 0 0 {name=Mu4n1 l=0.13u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu4, 6% wider for the turn-on edge} 1010 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=Mu4p0 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units} 1010 1740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1750 0 0 {name=Mu4p1 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as its partner} 1450 1740 0 0 0.15 0.15 {}
C {capa.sym} 1650 1860 0 0 {name=Cu4 value=4f m=1}
T {wire-load estimate, bit 4 route} 1720 1850 0 0 0.15 0.15 {}
N 760 1800 880 1800 {}
N 880 1750 880 1850 {}
N 920 1700 920 1750 {lab=vdd}
N 1370 1700 1370 1750 {lab=vdd}
N 1290 1750 1330 1750 {lab=pu4}
N 920 1780 920 1820 {lab=u4}
N 920 1800 1750 1800 {lab=u4}
N 1370 1780 1370 1800 {lab=u4}
N 920 1880 920 1920 {}
N 920 1950 920 2000 {lab=vss}
N 920 1850 940 1850 {lab=vss}
N 940 1850 940 2000 {lab=vss}
N 860 1950 880 1950 {lab=pu4}
C {lab_pin.sym} 860 1950 0 0 {name=l15 lab=pu4}
N 1650 1800 1650 1830 {lab=u4}
N 1650 1890 1650 2000 {lab=vss}
N 900 1700 1370 1700 {lab=vdd}
C {lab_pin.sym} 900 1700 0 0 {name=l16 lab=vdd}
N 900 2000 1650 2000 {lab=vss}
C {lab_pin.sym} 900 2000 0 0 {name=l17 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=Mu5n0 l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 5 gate 23 fF and 4 fF route, the largest bit, 6% wider for the turn-on edge} 1010 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=Mu5n1 l=0.13u w=5.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gated by pu5, 6% wider for the turn-on edge} 1010 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=Mu5p0 l=0.13u w=6.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units} 1010 2090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2100 0 0 {name=Mu5p1 l=0.13u w=6.75u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as its partner} 1450 2090 0 0 0.15 0.15 {}
C {capa.sym} 1650 2210 0 0 {name=Cu5 value=4f m=1}
T {wire-load estimate, bit 5 route} 1720 2200 0 0 0.15 0.15 {}
N 760 2150 880 2150 {}
N 880 2100 880 2200 {}
N 920 2050 920 2100 {lab=vdd}
N 1370 2050 1370 2100 {lab=vdd}
N 1290 2100 1330 2100 {lab=pu5}
N 920 2130 920 2170 {lab=u5}
N 920 2150 1750 2150 {lab=u5}
N 1370 2130 1370 2150 {lab=u5}
N 920 2230 920 2270 {}
N 920 2300 920 2350 {lab=vss}
N 920 2200 940 2200 {lab=vss}
N 940 2200 940 2350 {lab=vss}
N 860 2300 880 2300 {lab=pu5}
C {lab_pin.sym} 860 2300 0 0 {name=l18 lab=pu5}
N 1650 2150 1650 2180 {lab=u5}
N 1650 2240 1650 2350 {lab=vss}
N 900 2050 1370 2050 {lab=vdd}
C {lab_pin.sym} 900 2050 0 0 {name=l19 lab=vdd}
N 900 2350 1650 2350 {lab=vss}
C {lab_pin.sym} 900 2350 0 0 {name=l20 lab=vss}

T {pull-down finger gates} -120 2370 0 0 0.3 0.3 {}
T {The s8 pull-down bits have L = 0.4 um, so their gates load 4.6 fF per um.} -120 2405 0 0 0.15 0.15 {}
T {static code inverters} 150 2800 0 0 0.3 0.3 {}
T {minimum size, the codes change only between calibration runs} 150 2835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3050 0 0 {name=Mpdb0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2950 0 0 {name=Mpdb0p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 3000 280 3000 {lab=pd0}
N 280 2950 280 3050 {lab=pd0}
N 320 2890 320 2950 {lab=vdd}
C {lab_pin.sym} 320 2890 0 0 {name=l21 lab=vdd}
N 320 2980 320 3020 {lab=pdb0}
N 320 3000 420 3000 {lab=pdb0}
C {lab_pin.sym} 420 3000 0 1 {name=l22 lab=pdb0}
N 320 3050 320 3110 {lab=vss}
C {lab_pin.sym} 320 3110 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3400 0 0 {name=Mpdb1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3300 0 0 {name=Mpdb1p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 3350 280 3350 {lab=pd1}
N 280 3300 280 3400 {lab=pd1}
N 320 3240 320 3300 {lab=vdd}
C {lab_pin.sym} 320 3240 0 0 {name=l24 lab=vdd}
N 320 3330 320 3370 {lab=pdb1}
N 320 3350 420 3350 {lab=pdb1}
C {lab_pin.sym} 420 3350 0 1 {name=l25 lab=pdb1}
N 320 3400 320 3460 {lab=vss}
C {lab_pin.sym} 320 3460 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3750 0 0 {name=Mpdb2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3650 0 0 {name=Mpdb2p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 3700 280 3700 {lab=pd2}
N 280 3650 280 3750 {lab=pd2}
N 320 3590 320 3650 {lab=vdd}
C {lab_pin.sym} 320 3590 0 0 {name=l27 lab=vdd}
N 320 3680 320 3720 {lab=pdb2}
N 320 3700 420 3700 {lab=pdb2}
C {lab_pin.sym} 420 3700 0 1 {name=l28 lab=pdb2}
N 320 3750 320 3810 {lab=vss}
C {lab_pin.sym} 320 3810 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4100 0 0 {name=Mpdb3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4000 0 0 {name=Mpdb3p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 4050 280 4050 {lab=pd3}
N 280 4000 280 4100 {lab=pd3}
N 320 3940 320 4000 {lab=vdd}
C {lab_pin.sym} 320 3940 0 0 {name=l30 lab=vdd}
N 320 4030 320 4070 {lab=pdb3}
N 320 4050 420 4050 {lab=pdb3}
C {lab_pin.sym} 420 4050 0 1 {name=l31 lab=pdb3}
N 320 4100 320 4160 {lab=vss}
C {lab_pin.sym} 320 4160 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4450 0 0 {name=Mpdb4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4350 0 0 {name=Mpdb4p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 4400 280 4400 {lab=pd4}
N 280 4350 280 4450 {lab=pd4}
N 320 4290 320 4350 {lab=vdd}
C {lab_pin.sym} 320 4290 0 0 {name=l33 lab=vdd}
N 320 4380 320 4420 {lab=pdb4}
N 320 4400 420 4400 {lab=pdb4}
C {lab_pin.sym} 420 4400 0 1 {name=l34 lab=pdb4}
N 320 4450 320 4510 {lab=vss}
C {lab_pin.sym} 320 4510 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4800 0 0 {name=Mpdb5n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4700 0 0 {name=Mpdb5p l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 4750 280 4750 {lab=pd5}
N 280 4700 280 4800 {lab=pd5}
N 320 4640 320 4700 {lab=vdd}
C {lab_pin.sym} 320 4640 0 0 {name=l36 lab=vdd}
N 320 4730 320 4770 {lab=pdb5}
N 320 4750 420 4750 {lab=pdb5}
C {lab_pin.sym} 420 4750 0 1 {name=l37 lab=pdb5}
N 320 4800 320 4860 {lab=vss}
C {lab_pin.sym} 320 4860 0 0 {name=l38 lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mtd1n l=0.13u w=1.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into td2, as in the s15 pre-driver} 110 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mtd1p l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {101% of its fanout size, dn1 rises in step with up1 falling} 110 2590 0 0 0.15 0.15 {}
N -120 2650 -20 2650 {lab=dnb}
N -20 2600 -20 2700 {lab=dnb}
N 20 2450 20 2600 {lab=vdd}
N 20 2630 20 2670 {}
N 20 2700 20 2750 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2700 0 0 {name=Mtd2n l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {87% of its fanout size, the pull-down turns on as the pull-up turns off} 560 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2600 0 0 {name=Mtd2p l=0.13u w=11.05u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 5 into seven NORs, 122 fF} 560 2590 0 0 0.15 0.15 {}
N 20 2650 430 2650 {}
N 430 2600 430 2700 {}
N 470 2450 470 2600 {lab=vdd}
N 470 2630 470 2670 {}
N 470 2700 470 2750 {lab=vss}
N -40 2450 940 2450 {lab=vdd}
C {lab_pin.sym} -40 2450 0 0 {name=l39 lab=vdd}
N -40 2750 470 2750 {lab=vss}
C {lab_pin.sym} -40 2750 0 0 {name=l40 lab=vss}
N 760 2650 760 4750 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=Mdbp0 l=0.13u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s8 base gate 7.5 fF and 4 fF route, 4 units for the PMOS 2-stack, 7% wider for the turn-on edge} 1010 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2500 0 0 {name=Mdbp1 l=0.13u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper half of the stack, gate tied on, 7% wider for the turn-on edge} 1010 2490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=Mdbn0 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, the base turns off first} 1010 2690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2700 0 0 {name=Mdbn1 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tied off, base always enabled} 1450 2690 0 0 0.15 0.15 {}
C {capa.sym} 1650 2710 0 0 {name=Cdb value=4f m=1}
T {wire-load estimate, route to the base finger} 1720 2700 0 0 0.15 0.15 {}
N 470 2650 880 2650 {}
N 880 2600 880 2700 {}
N 920 2450 920 2500 {lab=vdd}
N 920 2530 920 2570 {}
N 920 2600 940 2600 {lab=vdd}
N 940 2600 940 2450 {lab=vdd}
N 860 2500 880 2500 {lab=vss}
C {lab_pin.sym} 860 2500 0 0 {name=l41 lab=vss}
N 920 2630 920 2670 {lab=db}
N 920 2650 1750 2650 {lab=db}
N 1370 2650 1370 2670 {lab=db}
N 920 2700 920 2750 {lab=vss}
N 1370 2700 1370 2750 {lab=vss}
N 1330 2700 1330 2750 {lab=vss}
N 1650 2650 1650 2680 {lab=db}
N 1650 2740 1650 2750 {lab=vss}
N 900 2750 1650 2750 {lab=vss}
C {lab_pin.sym} 900 2750 0 0 {name=l42 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 2950 0 0 {name=Md0p0 l=0.13u w=2.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 gate 1.6 fF and 4 fF route, 4 units, 4% wider for the turn-on edge} 1010 2940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2850 0 0 {name=Md0p1 l=0.13u w=2.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb0, 4% wider for the turn-on edge} 1010 2840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3050 0 0 {name=Md0n0 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, off edge first} 1010 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3050 0 0 {name=Md0n1 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd0 low parks the finger off} 1450 3040 0 0 0.15 0.15 {}
C {capa.sym} 1650 3060 0 0 {name=Cd0 value=4f m=1}
T {wire-load estimate, bit 0 route} 1720 3050 0 0 0.15 0.15 {}
N 760 3000 880 3000 {}
N 880 2950 880 3050 {}
N 920 2800 920 2850 {lab=vdd}
N 920 2880 920 2920 {}
N 920 2950 940 2950 {lab=vdd}
N 940 2950 940 2800 {lab=vdd}
N 860 2850 880 2850 {lab=pdb0}
C {lab_pin.sym} 860 2850 0 0 {name=l43 lab=pdb0}
N 920 2980 920 3020 {lab=d0}
N 920 3000 1750 3000 {lab=d0}
N 1370 3000 1370 3020 {lab=d0}
N 920 3050 920 3100 {lab=vss}
N 1370 3050 1370 3100 {lab=vss}
N 1290 3050 1330 3050 {lab=pdb0}
C {lab_pin.sym} 1290 3050 0 0 {name=l44 lab=pdb0}
N 1650 3000 1650 3030 {lab=d0}
N 1650 3090 1650 3100 {lab=vss}
N 900 2800 940 2800 {lab=vdd}
C {lab_pin.sym} 900 2800 0 0 {name=l45 lab=vdd}
N 900 3100 1650 3100 {lab=vss}
C {lab_pin.sym} 900 3100 0 0 {name=l46 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 3300 0 0 {name=Md1p0 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 gate 3.3 fF and 4 fF route, 7% wider for the turn-on edge} 1010 3290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3200 0 0 {name=Md1p1 l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb1, 7% wider for the turn-on edge} 1010 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3400 0 0 {name=Md1n0 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units} 1010 3390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3400 0 0 {name=Md1n1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1450 3390 0 0 0.15 0.15 {}
C {capa.sym} 1650 3410 0 0 {name=Cd1 value=4f m=1}
T {wire-load estimate, bit 1 route} 1720 3400 0 0 0.15 0.15 {}
N 760 3350 880 3350 {}
N 880 3300 880 3400 {}
N 920 3150 920 3200 {lab=vdd}
N 920 3230 920 3270 {}
N 920 3300 940 3300 {lab=vdd}
N 940 3300 940 3150 {lab=vdd}
N 860 3200 880 3200 {lab=pdb1}
C {lab_pin.sym} 860 3200 0 0 {name=l47 lab=pdb1}
N 920 3330 920 3370 {lab=d1}
N 920 3350 1750 3350 {lab=d1}
N 1370 3350 1370 3370 {lab=d1}
N 920 3400 920 3450 {lab=vss}
N 1370 3400 1370 3450 {lab=vss}
N 1290 3400 1330 3400 {lab=pdb1}
C {lab_pin.sym} 1290 3400 0 0 {name=l48 lab=pdb1}
N 1650 3350 1650 3380 {lab=d1}
N 1650 3440 1650 3450 {lab=vss}
N 900 3150 940 3150 {lab=vdd}
C {lab_pin.sym} 900 3150 0 0 {name=l49 lab=vdd}
N 900 3450 1650 3450 {lab=vss}
C {lab_pin.sym} 900 3450 0 0 {name=l50 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 3650 0 0 {name=Md2p0 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 gate 6.5 fF and 4 fF route, 7% wider for the turn-on edge} 1010 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3550 0 0 {name=Md2p1 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb2, 7% wider for the turn-on edge} 1010 3540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3750 0 0 {name=Md2n0 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units} 1010 3740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 3750 0 0 {name=Md2n1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1450 3740 0 0 0.15 0.15 {}
C {capa.sym} 1650 3760 0 0 {name=Cd2 value=4f m=1}
T {wire-load estimate, bit 2 route} 1720 3750 0 0 0.15 0.15 {}
N 760 3700 880 3700 {}
N 880 3650 880 3750 {}
N 920 3500 920 3550 {lab=vdd}
N 920 3580 920 3620 {}
N 920 3650 940 3650 {lab=vdd}
N 940 3650 940 3500 {lab=vdd}
N 860 3550 880 3550 {lab=pdb2}
C {lab_pin.sym} 860 3550 0 0 {name=l51 lab=pdb2}
N 920 3680 920 3720 {lab=d2}
N 920 3700 1750 3700 {lab=d2}
N 1370 3700 1370 3720 {lab=d2}
N 920 3750 920 3800 {lab=vss}
N 1370 3750 1370 3800 {lab=vss}
N 1290 3750 1330 3750 {lab=pdb2}
C {lab_pin.sym} 1290 3750 0 0 {name=l52 lab=pdb2}
N 1650 3700 1650 3730 {lab=d2}
N 1650 3790 1650 3800 {lab=vss}
N 900 3500 940 3500 {lab=vdd}
C {lab_pin.sym} 900 3500 0 0 {name=l53 lab=vdd}
N 900 3800 1650 3800 {lab=vss}
C {lab_pin.sym} 900 3800 0 0 {name=l54 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 4000 0 0 {name=Md3p0 l=0.13u w=7.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 gate 13 fF and 4 fF route, 6% wider for the turn-on edge} 1010 3990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3900 0 0 {name=Md3p1 l=0.13u w=7.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb3, 6% wider for the turn-on edge} 1010 3890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4100 0 0 {name=Md3n0 l=0.13u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units} 1010 4090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 4100 0 0 {name=Md3n1 l=0.13u w=2.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1450 4090 0 0 0.15 0.15 {}
C {capa.sym} 1650 4110 0 0 {name=Cd3 value=4f m=1}
T {wire-load estimate, bit 3 route} 1720 4100 0 0 0.15 0.15 {}
N 760 4050 880 4050 {}
N 880 4000 880 4100 {}
N 920 3850 920 3900 {lab=vdd}
N 920 3930 920 3970 {}
N 920 4000 940 4000 {lab=vdd}
N 940 4000 940 3850 {lab=vdd}
N 860 3900 880 3900 {lab=pdb3}
C {lab_pin.sym} 860 3900 0 0 {name=l55 lab=pdb3}
N 920 4030 920 4070 {lab=d3}
N 920 4050 1750 4050 {lab=d3}
N 1370 4050 1370 4070 {lab=d3}
N 920 4100 920 4150 {lab=vss}
N 1370 4100 1370 4150 {lab=vss}
N 1290 4100 1330 4100 {lab=pdb3}
C {lab_pin.sym} 1290 4100 0 0 {name=l56 lab=pdb3}
N 1650 4050 1650 4080 {lab=d3}
N 1650 4140 1650 4150 {lab=vss}
N 900 3850 940 3850 {lab=vdd}
C {lab_pin.sym} 900 3850 0 0 {name=l57 lab=vdd}
N 900 4150 1650 4150 {lab=vss}
C {lab_pin.sym} 900 4150 0 0 {name=l58 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 4350 0 0 {name=Md4p0 l=0.13u w=12.75u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 gate 26 fF and 4 fF route, 6% wider for the turn-on edge} 1010 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4250 0 0 {name=Md4p1 l=0.13u w=12.75u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb4, 6% wider for the turn-on edge} 1010 4240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4450 0 0 {name=Md4n0 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units} 1010 4440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 4450 0 0 {name=Md4n1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1450 4440 0 0 0.15 0.15 {}
C {capa.sym} 1650 4460 0 0 {name=Cd4 value=4f m=1}
T {wire-load estimate, bit 4 route} 1720 4450 0 0 0.15 0.15 {}
N 760 4400 880 4400 {}
N 880 4350 880 4450 {}
N 920 4200 920 4250 {lab=vdd}
N 920 4280 920 4320 {}
N 920 4350 940 4350 {lab=vdd}
N 940 4350 940 4200 {lab=vdd}
N 860 4250 880 4250 {lab=pdb4}
C {lab_pin.sym} 860 4250 0 0 {name=l59 lab=pdb4}
N 920 4380 920 4420 {lab=d4}
N 920 4400 1750 4400 {lab=d4}
N 1370 4400 1370 4420 {lab=d4}
N 920 4450 920 4500 {lab=vss}
N 1370 4450 1370 4500 {lab=vss}
N 1290 4450 1330 4450 {lab=pdb4}
C {lab_pin.sym} 1290 4450 0 0 {name=l60 lab=pdb4}
N 1650 4400 1650 4430 {lab=d4}
N 1650 4490 1650 4500 {lab=vss}
N 900 4200 940 4200 {lab=vdd}
C {lab_pin.sym} 900 4200 0 0 {name=l61 lab=vdd}
N 900 4500 1650 4500 {lab=vss}
C {lab_pin.sym} 900 4500 0 0 {name=l62 lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 4700 0 0 {name=Md5p0 l=0.13u w=23.9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5 gate 52 fF and 4 fF route, 6 fingers, 6% wider for the turn-on edge} 1010 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4600 0 0 {name=Md5p1 l=0.13u w=23.9u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gated by pdb5, 6% wider for the turn-on edge} 1010 4590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4800 0 0 {name=Md5n0 l=0.13u w=8.45u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units} 1010 4790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 4800 0 0 {name=Md5n1 l=0.13u w=8.45u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as its partner} 1450 4790 0 0 0.15 0.15 {}
C {capa.sym} 1650 4810 0 0 {name=Cd5 value=4f m=1}
T {wire-load estimate, bit 5 route} 1720 4800 0 0 0.15 0.15 {}
N 760 4750 880 4750 {}
N 880 4700 880 4800 {}
N 920 4550 920 4600 {lab=vdd}
N 920 4630 920 4670 {}
N 920 4700 940 4700 {lab=vdd}
N 940 4700 940 4550 {lab=vdd}
N 860 4600 880 4600 {lab=pdb5}
C {lab_pin.sym} 860 4600 0 0 {name=l63 lab=pdb5}
N 920 4730 920 4770 {lab=d5}
N 920 4750 1750 4750 {lab=d5}
N 1370 4750 1370 4770 {lab=d5}
N 920 4800 920 4850 {lab=vss}
N 1370 4800 1370 4850 {lab=vss}
N 1290 4800 1330 4800 {lab=pdb5}
C {lab_pin.sym} 1290 4800 0 0 {name=l64 lab=pdb5}
N 1650 4750 1650 4780 {lab=d5}
N 1650 4840 1650 4850 {lab=vss}
N 900 4550 940 4550 {lab=vdd}
C {lab_pin.sym} 900 4550 0 0 {name=l65 lab=vdd}
N 900 4850 1650 4850 {lab=vss}
C {lab_pin.sym} 900 4850 0 0 {name=l66 lab=vss}

T {shunt PMOS gate} -120 4920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5150 0 0 {name=Mts1n l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong, sx1 falls at once, so the shunt turns on with the leg's turn-off} 110 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5050 0 0 {name=Mts1p l=0.13u w=2.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weaker, a late shunt turn-off only overlaps the next drive into vmid} 110 5040 0 0 0.15 0.15 {}
N -120 5100 -20 5100 {lab=sh}
N -20 5050 -20 5150 {lab=sh}
N 20 5000 20 5050 {lab=vdd}
N 20 5080 20 5120 {}
N 20 5150 20 5200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 5150 0 0 {name=Mts2n l=0.13u w=10.4u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fanout 5 into ts3, 230 fF} 560 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 5050 0 0 {name=Mts2p l=0.13u w=16.65u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, sx2 rises late} 560 5040 0 0 0.15 0.15 {}
N 20 5100 430 5100 {}
N 430 5050 430 5150 {}
N 470 5000 470 5050 {lab=vdd}
N 470 5080 470 5120 {}
N 470 5150 470 5200 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5150 0 0 {name=Mts3n l=0.13u w=41u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {s8 shunt gate 400 fF and 10 fF route, pulls sp low to open it} 1010 5140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5050 0 0 {name=Mts3p l=0.13u w=102.5u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 units, closes the PMOS shunt gate fast} 1010 5040 0 0 0.15 0.15 {}
N 470 5100 880 5100 {}
N 880 5050 880 5150 {}
N 920 5000 920 5050 {lab=vdd}
N 920 5080 920 5120 {lab=sp}
N 920 5100 1750 5100 {lab=sp}
N 920 5150 920 5200 {lab=vss}
C {capa.sym} 1650 5160 0 0 {name=Csp value=10f m=1}
T {wire-load estimate, route to the shunt PMOS} 1720 5150 0 0 0.15 0.15 {}
N 1650 5100 1650 5130 {lab=sp}
N 1650 5190 1650 5200 {lab=vss}
N -40 5000 920 5000 {lab=vdd}
C {lab_pin.sym} -40 5000 0 0 {name=l67 lab=vdd}
N -40 5200 1650 5200 {lab=vss}
C {lab_pin.sym} -40 5200 0 0 {name=l68 lab=vss}

T {shunt NMOS gate} -120 5270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5500 0 0 {name=Mtt1n l=0.13u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weaker, a late shunt turn-off only overlaps the next drive into vmid} 110 5490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=Mtt1p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong, tx1 rises at once, so the shunt turns on with the leg's turn-off} 110 5390 0 0 0.15 0.15 {}
N -120 5450 -20 5450 {lab=shb}
N -20 5400 -20 5500 {lab=shb}
N 20 5350 20 5400 {lab=vdd}
N 20 5430 20 5470 {}
N 20 5500 20 5550 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 5500 0 0 {name=Mtt2n l=0.13u w=8.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, tx2 falls late} 560 5490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 5400 0 0 {name=Mtt2p l=0.13u w=20.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fanout 5 into tt3, 230 fF} 560 5390 0 0 0.15 0.15 {}
N 20 5450 430 5450 {}
N 430 5400 430 5500 {}
N 470 5350 470 5400 {lab=vdd}
N 470 5430 470 5470 {}
N 470 5500 470 5550 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5500 0 0 {name=Mtt3n l=0.13u w=61.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 units, closes the NMOS shunt gate fast} 1010 5490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 5400 0 0 {name=Mtt3p l=0.13u w=82u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units, pulls sn high to open the NMOS shunt gate} 1010 5390 0 0 0.15 0.15 {}
N 470 5450 880 5450 {}
N 880 5400 880 5500 {}
N 920 5350 920 5400 {lab=vdd}
N 920 5430 920 5470 {lab=sn}
N 920 5450 1750 5450 {lab=sn}
N 920 5500 920 5550 {lab=vss}
C {capa.sym} 1650 5510 0 0 {name=Csn value=10f m=1}
T {wire-load estimate, route to the shunt NMOS} 1720 5500 0 0 0.15 0.15 {}
N 1650 5450 1650 5480 {lab=sn}
N 1650 5540 1650 5550 {lab=vss}
N -40 5350 920 5350 {lab=vdd}
C {lab_pin.sym} -40 5350 0 0 {name=l69 lab=vdd}
N -40 5550 1650 5550 {lab=vss}
C {lab_pin.sym} -40 5550 0 0 {name=l70 lab=vss}
