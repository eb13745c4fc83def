v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tx_outstage: output stage of both pads, six segment legs a pad in 1/32 steps of the 20 mS pad conductance} -100 -420 0 0 0.4 0.4 {}
T {Trimmed legs (s15, s8, s4) are 55% rppd and 45% transistor. The untrimmed legs (s2a, s2b, s1) are 85% rppd, so they hold pad impedance within 2% without trim.} -100 -370 0 0 0.25 0.25 {}
T {Each series rppd is as wide in um as half its leg weight, which keeps every leg at 0.375 mA/um at full swing. An rppd length is (R - 70/w) (w + 0.006) / 260, in ohm and um.} -100 -340 0 0 0.25 0.25 {}
T {A shunt leg is its segment's series rppd, a shunt rppd and a transmission gate to vmid, and matches the drive leg at tt.} -100 -310 0 0 0.25 0.25 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=p15_ub}
C {ipin.sym} 300 0 0 0 {name=p2 lab=p15_u0}
C {ipin.sym} 700 0 0 0 {name=p3 lab=p15_u1}
C {ipin.sym} 1100 0 0 0 {name=p4 lab=p15_u2}
C {ipin.sym} 1500 0 0 0 {name=p5 lab=p15_u3}
C {ipin.sym} 1900 0 0 0 {name=p6 lab=p15_u4}
C {ipin.sym} 2300 0 0 0 {name=p7 lab=p15_u5}
C {ipin.sym} -100 160 0 0 {name=p8 lab=p15_db}
C {ipin.sym} 300 160 0 0 {name=p9 lab=p15_d0}
C {ipin.sym} 700 160 0 0 {name=p10 lab=p15_d1}
C {ipin.sym} 1100 160 0 0 {name=p11 lab=p15_d2}
C {ipin.sym} 1500 160 0 0 {name=p12 lab=p15_d3}
C {ipin.sym} 1900 160 0 0 {name=p13 lab=p15_d4}
C {ipin.sym} 2300 160 0 0 {name=p14 lab=p15_d5}
C {ipin.sym} -100 700 0 0 {name=p15 lab=p8_ub}
C {ipin.sym} 300 700 0 0 {name=p16 lab=p8_u0}
C {ipin.sym} 700 700 0 0 {name=p17 lab=p8_u1}
C {ipin.sym} 1100 700 0 0 {name=p18 lab=p8_u2}
C {ipin.sym} 1500 700 0 0 {name=p19 lab=p8_u3}
C {ipin.sym} 1900 700 0 0 {name=p20 lab=p8_u4}
C {ipin.sym} 2300 700 0 0 {name=p21 lab=p8_u5}
C {ipin.sym} -100 860 0 0 {name=p22 lab=p8_db}
C {ipin.sym} 300 860 0 0 {name=p23 lab=p8_d0}
C {ipin.sym} 700 860 0 0 {name=p24 lab=p8_d1}
C {ipin.sym} 1100 860 0 0 {name=p25 lab=p8_d2}
C {ipin.sym} 1500 860 0 0 {name=p26 lab=p8_d3}
C {ipin.sym} 1900 860 0 0 {name=p27 lab=p8_d4}
C {ipin.sym} 2300 860 0 0 {name=p28 lab=p8_d5}
C {ipin.sym} 3000 1150 0 0 {name=p29 lab=p8_sn}
C {ipin.sym} 2800 1150 2 0 {name=p30 lab=p8_sp}
C {ipin.sym} -100 1400 0 0 {name=p31 lab=p4_ub}
C {ipin.sym} 300 1400 0 0 {name=p32 lab=p4_u0}
C {ipin.sym} 700 1400 0 0 {name=p33 lab=p4_u1}
C {ipin.sym} 1100 1400 0 0 {name=p34 lab=p4_u2}
C {ipin.sym} 1500 1400 0 0 {name=p35 lab=p4_u3}
C {ipin.sym} 1900 1400 0 0 {name=p36 lab=p4_u4}
C {ipin.sym} 2300 1400 0 0 {name=p37 lab=p4_u5}
C {ipin.sym} -100 1560 0 0 {name=p38 lab=p4_db}
C {ipin.sym} 300 1560 0 0 {name=p39 lab=p4_d0}
C {ipin.sym} 700 1560 0 0 {name=p40 lab=p4_d1}
C {ipin.sym} 1100 1560 0 0 {name=p41 lab=p4_d2}
C {ipin.sym} 1500 1560 0 0 {name=p42 lab=p4_d3}
C {ipin.sym} 1900 1560 0 0 {name=p43 lab=p4_d4}
C {ipin.sym} 2300 1560 0 0 {name=p44 lab=p4_d5}
C {ipin.sym} 3000 1850 0 0 {name=p45 lab=p4_sn}
C {ipin.sym} 2800 1850 2 0 {name=p46 lab=p4_sp}
C {ipin.sym} 2300 2100 0 0 {name=p47 lab=p2a_u}
C {ipin.sym} 2300 2260 0 0 {name=p48 lab=p2a_d}
C {ipin.sym} 3000 2550 0 0 {name=p49 lab=p2a_sn}
C {ipin.sym} 2800 2550 2 0 {name=p50 lab=p2a_sp}
C {ipin.sym} 2300 2800 0 0 {name=p51 lab=p2b_u}
C {ipin.sym} 2300 2960 0 0 {name=p52 lab=p2b_d}
C {ipin.sym} 3000 3250 0 0 {name=p53 lab=p2b_sn}
C {ipin.sym} 2800 3250 2 0 {name=p54 lab=p2b_sp}
C {ipin.sym} 2300 3500 0 0 {name=p55 lab=p1_u}
C {ipin.sym} 2300 3660 0 0 {name=p56 lab=p1_d}
C {ipin.sym} 3000 3950 0 0 {name=p57 lab=p1_sn}
C {ipin.sym} 2800 3950 2 0 {name=p58 lab=p1_sp}
C {ipin.sym} 4300 0 0 0 {name=p59 lab=n15_ub}
C {ipin.sym} 4700 0 0 0 {name=p60 lab=n15_u0}
C {ipin.sym} 5100 0 0 0 {name=p61 lab=n15_u1}
C {ipin.sym} 5500 0 0 0 {name=p62 lab=n15_u2}
C {ipin.sym} 5900 0 0 0 {name=p63 lab=n15_u3}
C {ipin.sym} 6300 0 0 0 {name=p64 lab=n15_u4}
C {ipin.sym} 6700 0 0 0 {name=p65 lab=n15_u5}
C {ipin.sym} 4300 160 0 0 {name=p66 lab=n15_db}
C {ipin.sym} 4700 160 0 0 {name=p67 lab=n15_d0}
C {ipin.sym} 5100 160 0 0 {name=p68 lab=n15_d1}
C {ipin.sym} 5500 160 0 0 {name=p69 lab=n15_d2}
C {ipin.sym} 5900 160 0 0 {name=p70 lab=n15_d3}
C {ipin.sym} 6300 160 0 0 {name=p71 lab=n15_d4}
C {ipin.sym} 6700 160 0 0 {name=p72 lab=n15_d5}
C {ipin.sym} 4300 700 0 0 {name=p73 lab=n8_ub}
C {ipin.sym} 4700 700 0 0 {name=p74 lab=n8_u0}
C {ipin.sym} 5100 700 0 0 {name=p75 lab=n8_u1}
C {ipin.sym} 5500 700 0 0 {name=p76 lab=n8_u2}
C {ipin.sym} 5900 700 0 0 {name=p77 lab=n8_u3}
C {ipin.sym} 6300 700 0 0 {name=p78 lab=n8_u4}
C {ipin.sym} 6700 700 0 0 {name=p79 lab=n8_u5}
C {ipin.sym} 4300 860 0 0 {name=p80 lab=n8_db}
C {ipin.sym} 4700 860 0 0 {name=p81 lab=n8_d0}
C {ipin.sym} 5100 860 0 0 {name=p82 lab=n8_d1}
C {ipin.sym} 5500 860 0 0 {name=p83 lab=n8_d2}
C {ipin.sym} 5900 860 0 0 {name=p84 lab=n8_d3}
C {ipin.sym} 6300 860 0 0 {name=p85 lab=n8_d4}
C {ipin.sym} 6700 860 0 0 {name=p86 lab=n8_d5}
C {ipin.sym} 7400 1150 0 0 {name=p87 lab=n8_sn}
C {ipin.sym} 7200 1150 2 0 {name=p88 lab=n8_sp}
C {ipin.sym} 4300 1400 0 0 {name=p89 lab=n4_ub}
C {ipin.sym} 4700 1400 0 0 {name=p90 lab=n4_u0}
C {ipin.sym} 5100 1400 0 0 {name=p91 lab=n4_u1}
C {ipin.sym} 5500 1400 0 0 {name=p92 lab=n4_u2}
C {ipin.sym} 5900 1400 0 0 {name=p93 lab=n4_u3}
C {ipin.sym} 6300 1400 0 0 {name=p94 lab=n4_u4}
C {ipin.sym} 6700 1400 0 0 {name=p95 lab=n4_u5}
C {ipin.sym} 4300 1560 0 0 {name=p96 lab=n4_db}
C {ipin.sym} 4700 1560 0 0 {name=p97 lab=n4_d0}
C {ipin.sym} 5100 1560 0 0 {name=p98 lab=n4_d1}
C {ipin.sym} 5500 1560 0 0 {name=p99 lab=n4_d2}
C {ipin.sym} 5900 1560 0 0 {name=p100 lab=n4_d3}
C {ipin.sym} 6300 1560 0 0 {name=p101 lab=n4_d4}
C {ipin.sym} 6700 1560 0 0 {name=p102 lab=n4_d5}
C {ipin.sym} 7400 1850 0 0 {name=p103 lab=n4_sn}
C {ipin.sym} 7200 1850 2 0 {name=p104 lab=n4_sp}
C {ipin.sym} 6700 2100 0 0 {name=p105 lab=n2a_u}
C {ipin.sym} 6700 2260 0 0 {name=p106 lab=n2a_d}
C {ipin.sym} 7400 2550 0 0 {name=p107 lab=n2a_sn}
C {ipin.sym} 7200 2550 2 0 {name=p108 lab=n2a_sp}
C {ipin.sym} 6700 2800 0 0 {name=p109 lab=n2b_u}
C {ipin.sym} 6700 2960 0 0 {name=p110 lab=n2b_d}
C {ipin.sym} 7400 3250 0 0 {name=p111 lab=n2b_sn}
C {ipin.sym} 7200 3250 2 0 {name=p112 lab=n2b_sp}
C {ipin.sym} 6700 3500 0 0 {name=p113 lab=n1_u}
C {ipin.sym} 6700 3660 0 0 {name=p114 lab=n1_d}
C {ipin.sym} 7400 3950 0 0 {name=p115 lab=n1_sn}
C {ipin.sym} 7200 3950 2 0 {name=p116 lab=n1_sp}
C {iopin.sym} 3850 200 0 0 {name=p117 lab=txp}
C {iopin.sym} 8250 200 0 0 {name=p118 lab=txn}
C {iopin.sym} -60 -50 0 1 {name=p119 lab=vddtx}
C {iopin.sym} -60 210 0 1 {name=p120 lab=vss}

T {txp s15, 15/32 of the pad, 107 ohm leg, drive only} -100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp15ub l=0.13u w=22.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, the fast-corner end of the code range} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mp15u0 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.86 um LSB} 430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mp15u1 l=0.13u w=0.86u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp15u2 l=0.13u w=0.86u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mp15u3 l=0.13u w=0.86u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mp15u4 l=0.13u w=0.86u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=Mp15u5 l=0.13u w=0.86u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 40 0 0 0.15 0.15 {}
N -100 0 -20 0 {lab=p15_ub}
N 300 0 380 0 {lab=p15_u0}
N 700 0 780 0 {lab=p15_u1}
N 1100 0 1180 0 {lab=p15_u2}
N 1500 0 1580 0 {lab=p15_u3}
N 1900 0 1980 0 {lab=p15_u4}
N 2300 0 2380 0 {lab=p15_u5}
N 20 -50 20 0 {lab=vddtx}
N 420 -50 420 0 {lab=vddtx}
N 820 -50 820 0 {lab=vddtx}
N 1220 -50 1220 0 {lab=vddtx}
N 1620 -50 1620 0 {lab=vddtx}
N 2020 -50 2020 0 {lab=vddtx}
N 2420 -50 2420 0 {lab=vddtx}
N -60 -50 2420 -50 {lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=Mp15db l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, the fast-corner end of the code range} 30 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=Mp15d0 l=0.4u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, long L keeps the LSB above minimum width} 430 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=Mp15d1 l=0.4u w=0.66u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=Mp15d2 l=0.4u w=0.66u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=Mp15d3 l=0.4u w=0.66u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=Mp15d4 l=0.4u w=0.66u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=Mp15d5 l=0.4u w=0.66u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 100 0 0 0.15 0.15 {}
N -100 160 -20 160 {lab=p15_db}
N 300 160 380 160 {lab=p15_d0}
N 700 160 780 160 {lab=p15_d1}
N 1100 160 1180 160 {lab=p15_d2}
N 1500 160 1580 160 {lab=p15_d3}
N 1900 160 1980 160 {lab=p15_d4}
N 2300 160 2380 160 {lab=p15_d5}
N 20 160 20 210 {lab=vss}
N 420 160 420 210 {lab=vss}
N 820 160 820 210 {lab=vss}
N 1220 160 1220 210 {lab=vss}
N 1620 160 1620 210 {lab=vss}
N 2020 160 2020 210 {lab=vss}
N 2420 160 2420 210 {lab=vss}
N -60 210 2520 210 {lab=vss}
N 20 30 2420 30 {}
N 20 130 2420 130 {}
N 2420 30 2420 130 {}
N 2420 80 3400 80 {}
C {sg13g2_pr/rppd.sym} 3400 140 0 0 {name=Rp15 w=7.5e-6 l=1.424e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 59 ohm, 55% of the leg} 3420 80 0 0 0.15 0.15 {}
N 3400 80 3400 110 {}
N 3400 170 3400 200 {lab=txp}
N 3400 200 3700 200 {lab=txp}

T {txp s8, 8/32 of the pad, 200 ohm leg, shunt or split} -100 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mp8ub l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, on at every code} 30 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=Mp8u0 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.44 um LSB} 430 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=Mp8u1 l=0.13u w=0.44u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=Mp8u2 l=0.13u w=0.44u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=Mp8u3 l=0.13u w=0.44u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=Mp8u4 l=0.13u w=0.44u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=Mp8u5 l=0.13u w=0.44u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 740 0 0 0.15 0.15 {}
N -100 700 -20 700 {lab=p8_ub}
N 300 700 380 700 {lab=p8_u0}
N 700 700 780 700 {lab=p8_u1}
N 1100 700 1180 700 {lab=p8_u2}
N 1500 700 1580 700 {lab=p8_u3}
N 1900 700 1980 700 {lab=p8_u4}
N 2300 700 2380 700 {lab=p8_u5}
N 20 650 20 700 {lab=vddtx}
N 420 650 420 700 {lab=vddtx}
N 820 650 820 700 {lab=vddtx}
N 1220 650 1220 700 {lab=vddtx}
N 1620 650 1620 700 {lab=vddtx}
N 2020 650 2020 700 {lab=vddtx}
N 2420 650 2420 700 {lab=vddtx}
N -60 650 2420 650 {lab=vddtx}
C {lab_pin.sym} -60 650 0 0 {name=l1 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mp8db l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, on at every code} 30 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 860 0 0 {name=Mp8d0 l=0.4u w=0.355u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, L = 0.4 um for a 0.355 um LSB} 430 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=Mp8d1 l=0.4u w=0.355u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=Mp8d2 l=0.4u w=0.355u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 860 0 0 {name=Mp8d3 l=0.4u w=0.355u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 860 0 0 {name=Mp8d4 l=0.4u w=0.355u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=Mp8d5 l=0.4u w=0.355u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 800 0 0 0.15 0.15 {}
N -100 860 -20 860 {lab=p8_db}
N 300 860 380 860 {lab=p8_d0}
N 700 860 780 860 {lab=p8_d1}
N 1100 860 1180 860 {lab=p8_d2}
N 1500 860 1580 860 {lab=p8_d3}
N 1900 860 1980 860 {lab=p8_d4}
N 2300 860 2380 860 {lab=p8_d5}
N 20 860 20 910 {lab=vss}
N 420 860 420 910 {lab=vss}
N 820 860 820 910 {lab=vss}
N 1220 860 1220 910 {lab=vss}
N 1620 860 1620 910 {lab=vss}
N 2020 860 2020 910 {lab=vss}
N 2420 860 2420 910 {lab=vss}
N -60 910 2520 910 {lab=vss}
C {lab_pin.sym} -60 910 0 0 {name=l2 lab=vss}
N 20 730 2420 730 {}
N 20 830 2420 830 {}
N 2420 730 2420 830 {}
N 2420 780 3400 780 {}
C {sg13g2_pr/rppd.sym} 3400 840 0 0 {name=Rp8 w=4e-6 l=1.425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 110 ohm, 55% of the leg} 3420 780 0 0 0.15 0.15 {}
N 3400 780 3400 810 {}
N 3400 870 3400 900 {lab=txp}
N 3400 900 3700 900 {lab=txp}
C {sg13g2_pr/rppd.sym} 2900 1000 0 0 {name=Rp8h w=4e-6 l=0.7257e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 65 ohm, leaves 25 ohm to the gate at tt} 2920 940 0 0 0.15 0.15 {}
N 2900 780 2900 970 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1150 0 0 {name=Mp8sn l=0.13u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, under 20% of the shunt leg at slow} 3160 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1150 2 0 {name=Mp8sp l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as wide as the NMOS, both half on at vmid} 2420 1200 0 0 0.15 0.15 {}
N 2900 1030 2900 1090 {}
N 2720 1090 3080 1090 {}
N 2720 1090 2720 1120 {}
N 3080 1090 3080 1120 {}
N 2760 1150 2800 1150 {lab=p8_sp}
N 3000 1150 3040 1150 {lab=p8_sn}
N 2720 1180 2720 1210 {lab=vmid}
N 3080 1180 3080 1210 {lab=vmid}
N 2720 1210 3080 1210 {lab=vmid}
N 2900 1210 2900 1250 {lab=vmid}
C {lab_pin.sym} 2900 1250 0 0 {name=l3 lab=vmid}
N 2720 1150 2620 1150 {lab=vddtx}
C {lab_pin.sym} 2620 1150 0 0 {name=l4 lab=vddtx}
N 3080 1150 3250 1150 {lab=vss}
N 3250 1150 3250 1180 {lab=vss}
C {lab_pin.sym} 3250 1180 0 1 {name=l5 lab=vss}

T {txp s4, 4/32 of the pad, 400 ohm leg, shunt or split} -100 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mp4ub l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, half the s8 base} 30 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Mp4u0 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.18 um LSB, near minimum width} 430 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=Mp4u1 l=0.13u w=0.18u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mp4u2 l=0.13u w=0.18u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=Mp4u3 l=0.13u w=0.18u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=Mp4u4 l=0.13u w=0.18u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1400 0 0 {name=Mp4u5 l=0.13u w=0.18u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 1440 0 0 0.15 0.15 {}
N -100 1400 -20 1400 {lab=p4_ub}
N 300 1400 380 1400 {lab=p4_u0}
N 700 1400 780 1400 {lab=p4_u1}
N 1100 1400 1180 1400 {lab=p4_u2}
N 1500 1400 1580 1400 {lab=p4_u3}
N 1900 1400 1980 1400 {lab=p4_u4}
N 2300 1400 2380 1400 {lab=p4_u5}
N 20 1350 20 1400 {lab=vddtx}
N 420 1350 420 1400 {lab=vddtx}
N 820 1350 820 1400 {lab=vddtx}
N 1220 1350 1220 1400 {lab=vddtx}
N 1620 1350 1620 1400 {lab=vddtx}
N 2020 1350 2020 1400 {lab=vddtx}
N 2420 1350 2420 1400 {lab=vddtx}
N -60 1350 2420 1350 {lab=vddtx}
C {lab_pin.sym} -60 1350 0 0 {name=l6 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mp4db l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, half the s8 base} 30 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=Mp4d0 l=0.4u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, L = 0.4 um so the LSB is 0.16 um wide} 430 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=Mp4d1 l=0.4u w=0.16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 830 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=Mp4d2 l=0.4u w=0.16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 1230 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=Mp4d3 l=0.4u w=0.16u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 1630 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=Mp4d4 l=0.4u w=0.16u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 2030 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1560 0 0 {name=Mp4d5 l=0.4u w=0.16u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 2430 1500 0 0 0.15 0.15 {}
N -100 1560 -20 1560 {lab=p4_db}
N 300 1560 380 1560 {lab=p4_d0}
N 700 1560 780 1560 {lab=p4_d1}
N 1100 1560 1180 1560 {lab=p4_d2}
N 1500 1560 1580 1560 {lab=p4_d3}
N 1900 1560 1980 1560 {lab=p4_d4}
N 2300 1560 2380 1560 {lab=p4_d5}
N 20 1560 20 1610 {lab=vss}
N 420 1560 420 1610 {lab=vss}
N 820 1560 820 1610 {lab=vss}
N 1220 1560 1220 1610 {lab=vss}
N 1620 1560 1620 1610 {lab=vss}
N 2020 1560 2020 1610 {lab=vss}
N 2420 1560 2420 1610 {lab=vss}
N -60 1610 2520 1610 {lab=vss}
C {lab_pin.sym} -60 1610 0 0 {name=l7 lab=vss}
N 20 1430 2420 1430 {}
N 20 1530 2420 1530 {}
N 2420 1430 2420 1530 {}
N 2420 1480 3400 1480 {}
C {sg13g2_pr/rppd.sym} 3400 1540 0 0 {name=Rp4 w=2e-6 l=1.427e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 220 ohm, 55% of the leg} 3420 1480 0 0 0.15 0.15 {}
N 3400 1480 3400 1510 {}
N 3400 1570 3400 1600 {lab=txp}
N 3400 1600 3700 1600 {lab=txp}
C {sg13g2_pr/rppd.sym} 2900 1700 0 0 {name=Rp4h w=2e-6 l=0.7268e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 129 ohm, leaves 51 ohm to the gate at tt} 2920 1640 0 0 0.15 0.15 {}
N 2900 1480 2900 1670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 1850 0 0 {name=Mp4sn l=0.13u w=125u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, half the s8 gate} 3160 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1850 2 0 {name=Mp4sp l=0.13u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 2420 1900 0 0 0.15 0.15 {}
N 2900 1730 2900 1790 {}
N 2720 1790 3080 1790 {}
N 2720 1790 2720 1820 {}
N 3080 1790 3080 1820 {}
N 2760 1850 2800 1850 {lab=p4_sp}
N 3000 1850 3040 1850 {lab=p4_sn}
N 2720 1880 2720 1910 {lab=vmid}
N 3080 1880 3080 1910 {lab=vmid}
N 2720 1910 3080 1910 {lab=vmid}
N 2900 1910 2900 1950 {lab=vmid}
C {lab_pin.sym} 2900 1950 0 0 {name=l8 lab=vmid}
N 2720 1850 2620 1850 {lab=vddtx}
C {lab_pin.sym} 2620 1850 0 0 {name=l9 lab=vddtx}
N 3080 1850 3250 1850 {lab=vss}
N 3250 1850 3250 1880 {lab=vss}
C {lab_pin.sym} 3250 1880 0 1 {name=l10 lab=vss}

T {txp s2a, 2/32 of the pad, 800 ohm leg, untrimmed} 1700 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=Mp2au l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, 120 ohm, 15% of the leg} 1950 2090 0 0 0.15 0.15 {}
N 2300 2100 2380 2100 {lab=p2a_u}
N 2420 2050 2420 2100 {lab=vddtx}
N 2360 2050 2420 2050 {lab=vddtx}
C {lab_pin.sym} 2360 2050 0 0 {name=l11 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2260 0 0 {name=Mp2ad l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, 15% of the leg} 1950 2250 0 0 0.15 0.15 {}
N 2300 2260 2380 2260 {lab=p2a_d}
N 2420 2260 2420 2310 {lab=vss}
N 2360 2310 2520 2310 {lab=vss}
C {lab_pin.sym} 2360 2310 0 0 {name=l12 lab=vss}
N 2420 2130 2420 2230 {}
N 2420 2180 3400 2180 {}
C {sg13g2_pr/rppd.sym} 3400 2240 0 0 {name=Rp2a w=1e-6 l=2.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 680 ohm, 85% of the leg} 3420 2180 0 0 0.15 0.15 {}
N 3400 2180 3400 2210 {}
N 3400 2270 3400 2300 {lab=txp}
N 3400 2300 3700 2300 {lab=txp}
C {sg13g2_pr/rppd.sym} 2900 2400 0 0 {name=Rp2ah w=4e-6 l=0.5008e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 50 ohm, leaves 70 ohm to the gate at tt} 2920 2340 0 0 0.15 0.15 {}
N 2900 2180 2900 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 2550 0 0 {name=Mp2asn l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, under 20% of the shunt leg at slow} 3160 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 2550 2 0 {name=Mp2asp l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 2420 2600 0 0 0.15 0.15 {}
N 2900 2430 2900 2490 {}
N 2720 2490 3080 2490 {}
N 2720 2490 2720 2520 {}
N 3080 2490 3080 2520 {}
N 2760 2550 2800 2550 {lab=p2a_sp}
N 3000 2550 3040 2550 {lab=p2a_sn}
N 2720 2580 2720 2610 {lab=vmid}
N 3080 2580 3080 2610 {lab=vmid}
N 2720 2610 3080 2610 {lab=vmid}
N 2900 2610 2900 2650 {lab=vmid}
C {lab_pin.sym} 2900 2650 0 0 {name=l13 lab=vmid}
N 2720 2550 2620 2550 {lab=vddtx}
C {lab_pin.sym} 2620 2550 0 0 {name=l14 lab=vddtx}
N 3080 2550 3250 2550 {lab=vss}
N 3250 2550 3250 2580 {lab=vss}
C {lab_pin.sym} 3250 2580 0 1 {name=l15 lab=vss}

T {txp s2b, the second 2/32 leg} 1700 2650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2800 0 0 {name=Mp2bu l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, as in s2a} 1950 2790 0 0 0.15 0.15 {}
N 2300 2800 2380 2800 {lab=p2b_u}
N 2420 2750 2420 2800 {lab=vddtx}
N 2360 2750 2420 2750 {lab=vddtx}
C {lab_pin.sym} 2360 2750 0 0 {name=l16 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2960 0 0 {name=Mp2bd l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, as in s2a} 1950 2950 0 0 0.15 0.15 {}
N 2300 2960 2380 2960 {lab=p2b_d}
N 2420 2960 2420 3010 {lab=vss}
N 2360 3010 2520 3010 {lab=vss}
C {lab_pin.sym} 2360 3010 0 0 {name=l17 lab=vss}
N 2420 2830 2420 2930 {}
N 2420 2880 3400 2880 {}
C {sg13g2_pr/rppd.sym} 3400 2940 0 0 {name=Rp2b w=1e-6 l=2.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 680 ohm} 3420 2880 0 0 0.15 0.15 {}
N 3400 2880 3400 2910 {}
N 3400 2970 3400 3000 {lab=txp}
N 3400 3000 3700 3000 {lab=txp}
C {sg13g2_pr/rppd.sym} 2900 3100 0 0 {name=Rp2bh w=4e-6 l=0.5008e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 50 ohm} 2920 3040 0 0 0.15 0.15 {}
N 2900 2880 2900 3070 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 3250 0 0 {name=Mp2bsn l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, as in s2a} 3160 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 3250 2 0 {name=Mp2bsp l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 2420 3300 0 0 0.15 0.15 {}
N 2900 3130 2900 3190 {}
N 2720 3190 3080 3190 {}
N 2720 3190 2720 3220 {}
N 3080 3190 3080 3220 {}
N 2760 3250 2800 3250 {lab=p2b_sp}
N 3000 3250 3040 3250 {lab=p2b_sn}
N 2720 3280 2720 3310 {lab=vmid}
N 3080 3280 3080 3310 {lab=vmid}
N 2720 3310 3080 3310 {lab=vmid}
N 2900 3310 2900 3350 {lab=vmid}
C {lab_pin.sym} 2900 3350 0 0 {name=l18 lab=vmid}
N 2720 3250 2620 3250 {lab=vddtx}
C {lab_pin.sym} 2620 3250 0 0 {name=l19 lab=vddtx}
N 3080 3250 3250 3250 {lab=vss}
N 3250 3250 3250 3280 {lab=vss}
C {lab_pin.sym} 3250 3280 0 1 {name=l20 lab=vss}

T {txp s1, 1/32 of the pad, 1600 ohm leg, untrimmed} 1700 3350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3500 0 0 {name=Mp1u l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, half of s2} 1950 3490 0 0 0.15 0.15 {}
N 2300 3500 2380 3500 {lab=p1_u}
N 2420 3450 2420 3500 {lab=vddtx}
N 2360 3450 2420 3450 {lab=vddtx}
C {lab_pin.sym} 2360 3450 0 0 {name=l21 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3660 0 0 {name=Mp1d l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, half of s2} 1950 3650 0 0 0.15 0.15 {}
N 2300 3660 2380 3660 {lab=p1_d}
N 2420 3660 2420 3710 {lab=vss}
N 2360 3710 2520 3710 {lab=vss}
C {lab_pin.sym} 2360 3710 0 0 {name=l22 lab=vss}
N 2420 3530 2420 3630 {}
N 2420 3580 3400 3580 {}
C {sg13g2_pr/rppd.sym} 3400 3640 0 0 {name=Rp1 w=0.5e-6 l=2.374e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 1360 ohm, 85% of the leg} 3420 3580 0 0 0.15 0.15 {}
N 3400 3580 3400 3610 {}
N 3400 3670 3400 3700 {lab=txp}
N 3400 3700 3700 3700 {lab=txp}
C {sg13g2_pr/rppd.sym} 2900 3800 0 0 {name=Rp1h w=2e-6 l=0.5015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 100 ohm, leaves 140 ohm to the gate at tt} 2920 3740 0 0 0.15 0.15 {}
N 2900 3580 2900 3770 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 3950 0 0 {name=Mp1sn l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, half the s2 gate} 3160 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 3950 2 0 {name=Mp1sp l=0.13u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 2420 4000 0 0 0.15 0.15 {}
N 2900 3830 2900 3890 {}
N 2720 3890 3080 3890 {}
N 2720 3890 2720 3920 {}
N 3080 3890 3080 3920 {}
N 2760 3950 2800 3950 {lab=p1_sp}
N 3000 3950 3040 3950 {lab=p1_sn}
N 2720 3980 2720 4010 {lab=vmid}
N 3080 3980 3080 4010 {lab=vmid}
N 2720 4010 3080 4010 {lab=vmid}
N 2900 4010 2900 4050 {lab=vmid}
C {lab_pin.sym} 2900 4050 0 0 {name=l23 lab=vmid}
N 2720 3950 2620 3950 {lab=vddtx}
C {lab_pin.sym} 2620 3950 0 0 {name=l24 lab=vddtx}
N 3080 3950 3250 3950 {lab=vss}
N 3250 3950 3250 3980 {lab=vss}
C {lab_pin.sym} 3250 3980 0 1 {name=l25 lab=vss}

N 3700 200 3700 3700 {lab=txp}
N 3700 200 3850 200 {lab=txp}

T {txn s15, the same legs as txp on the complementary gate nets} 4300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 0 0 0 {name=Mn15ub l=0.13u w=22.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, the fast-corner end of the code range} 4430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=Mn15u0 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.86 um LSB} 4830 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=Mn15u1 l=0.13u w=0.86u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 0 0 0 {name=Mn15u2 l=0.13u w=0.86u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=Mn15u3 l=0.13u w=0.86u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 0 0 0 {name=Mn15u4 l=0.13u w=0.86u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 0 0 0 {name=Mn15u5 l=0.13u w=0.86u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 40 0 0 0.15 0.15 {}
N 4300 0 4380 0 {lab=n15_ub}
N 4700 0 4780 0 {lab=n15_u0}
N 5100 0 5180 0 {lab=n15_u1}
N 5500 0 5580 0 {lab=n15_u2}
N 5900 0 5980 0 {lab=n15_u3}
N 6300 0 6380 0 {lab=n15_u4}
N 6700 0 6780 0 {lab=n15_u5}
N 4420 -50 4420 0 {lab=vddtx}
N 4820 -50 4820 0 {lab=vddtx}
N 5220 -50 5220 0 {lab=vddtx}
N 5620 -50 5620 0 {lab=vddtx}
N 6020 -50 6020 0 {lab=vddtx}
N 6420 -50 6420 0 {lab=vddtx}
N 6820 -50 6820 0 {lab=vddtx}
N 4340 -50 6820 -50 {lab=vddtx}
C {lab_pin.sym} 4340 -50 0 0 {name=l27 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 160 0 0 {name=Mn15db l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, the fast-corner end of the code range} 4430 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 160 0 0 {name=Mn15d0 l=0.4u w=0.66u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, long L keeps the LSB above minimum width} 4830 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 160 0 0 {name=Mn15d1 l=0.4u w=0.66u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 160 0 0 {name=Mn15d2 l=0.4u w=0.66u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 160 0 0 {name=Mn15d3 l=0.4u w=0.66u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 160 0 0 {name=Mn15d4 l=0.4u w=0.66u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 160 0 0 {name=Mn15d5 l=0.4u w=0.66u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 100 0 0 0.15 0.15 {}
N 4300 160 4380 160 {lab=n15_db}
N 4700 160 4780 160 {lab=n15_d0}
N 5100 160 5180 160 {lab=n15_d1}
N 5500 160 5580 160 {lab=n15_d2}
N 5900 160 5980 160 {lab=n15_d3}
N 6300 160 6380 160 {lab=n15_d4}
N 6700 160 6780 160 {lab=n15_d5}
N 4420 160 4420 210 {lab=vss}
N 4820 160 4820 210 {lab=vss}
N 5220 160 5220 210 {lab=vss}
N 5620 160 5620 210 {lab=vss}
N 6020 160 6020 210 {lab=vss}
N 6420 160 6420 210 {lab=vss}
N 6820 160 6820 210 {lab=vss}
N 4340 210 6920 210 {lab=vss}
C {lab_pin.sym} 4340 210 0 0 {name=l28 lab=vss}
N 4420 30 6820 30 {}
N 4420 130 6820 130 {}
N 6820 30 6820 130 {}
N 6820 80 7800 80 {}
C {sg13g2_pr/rppd.sym} 7800 140 0 0 {name=Rn15 w=7.5e-6 l=1.424e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 59 ohm, 55% of the leg} 7820 80 0 0 0.15 0.15 {}
N 7800 80 7800 110 {}
N 7800 170 7800 200 {lab=txn}
N 7800 200 8100 200 {lab=txn}

T {txn s8} 4300 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=Mn8ub l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, on at every code} 4430 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 700 0 0 {name=Mn8u0 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.44 um LSB} 4830 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 700 0 0 {name=Mn8u1 l=0.13u w=0.44u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 700 0 0 {name=Mn8u2 l=0.13u w=0.44u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 700 0 0 {name=Mn8u3 l=0.13u w=0.44u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 700 0 0 {name=Mn8u4 l=0.13u w=0.44u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 700 0 0 {name=Mn8u5 l=0.13u w=0.44u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 740 0 0 0.15 0.15 {}
N 4300 700 4380 700 {lab=n8_ub}
N 4700 700 4780 700 {lab=n8_u0}
N 5100 700 5180 700 {lab=n8_u1}
N 5500 700 5580 700 {lab=n8_u2}
N 5900 700 5980 700 {lab=n8_u3}
N 6300 700 6380 700 {lab=n8_u4}
N 6700 700 6780 700 {lab=n8_u5}
N 4420 650 4420 700 {lab=vddtx}
N 4820 650 4820 700 {lab=vddtx}
N 5220 650 5220 700 {lab=vddtx}
N 5620 650 5620 700 {lab=vddtx}
N 6020 650 6020 700 {lab=vddtx}
N 6420 650 6420 700 {lab=vddtx}
N 6820 650 6820 700 {lab=vddtx}
N 4340 650 6820 650 {lab=vddtx}
C {lab_pin.sym} 4340 650 0 0 {name=l29 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 860 0 0 {name=Mn8db l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, on at every code} 4430 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 860 0 0 {name=Mn8d0 l=0.4u w=0.355u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, L = 0.4 um for a 0.355 um LSB} 4830 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 860 0 0 {name=Mn8d1 l=0.4u w=0.355u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 860 0 0 {name=Mn8d2 l=0.4u w=0.355u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 860 0 0 {name=Mn8d3 l=0.4u w=0.355u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 860 0 0 {name=Mn8d4 l=0.4u w=0.355u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 860 0 0 {name=Mn8d5 l=0.4u w=0.355u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 800 0 0 0.15 0.15 {}
N 4300 860 4380 860 {lab=n8_db}
N 4700 860 4780 860 {lab=n8_d0}
N 5100 860 5180 860 {lab=n8_d1}
N 5500 860 5580 860 {lab=n8_d2}
N 5900 860 5980 860 {lab=n8_d3}
N 6300 860 6380 860 {lab=n8_d4}
N 6700 860 6780 860 {lab=n8_d5}
N 4420 860 4420 910 {lab=vss}
N 4820 860 4820 910 {lab=vss}
N 5220 860 5220 910 {lab=vss}
N 5620 860 5620 910 {lab=vss}
N 6020 860 6020 910 {lab=vss}
N 6420 860 6420 910 {lab=vss}
N 6820 860 6820 910 {lab=vss}
N 4340 910 6920 910 {lab=vss}
C {lab_pin.sym} 4340 910 0 0 {name=l30 lab=vss}
N 4420 730 6820 730 {}
N 4420 830 6820 830 {}
N 6820 730 6820 830 {}
N 6820 780 7800 780 {}
C {sg13g2_pr/rppd.sym} 7800 840 0 0 {name=Rn8 w=4e-6 l=1.425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 110 ohm, 55% of the leg} 7820 780 0 0 0.15 0.15 {}
N 7800 780 7800 810 {}
N 7800 870 7800 900 {lab=txn}
N 7800 900 8100 900 {lab=txn}
C {sg13g2_pr/rppd.sym} 7300 1000 0 0 {name=Rn8h w=4e-6 l=0.7257e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 65 ohm, leaves 25 ohm to the gate at tt} 7320 940 0 0 0.15 0.15 {}
N 7300 780 7300 970 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7460 1150 0 0 {name=Mn8sn l=0.13u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, under 20% of the shunt leg at slow} 7560 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 1150 2 0 {name=Mn8sp l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as wide as the NMOS, both half on at vmid} 6820 1200 0 0 0.15 0.15 {}
N 7300 1030 7300 1090 {}
N 7120 1090 7480 1090 {}
N 7120 1090 7120 1120 {}
N 7480 1090 7480 1120 {}
N 7160 1150 7200 1150 {lab=n8_sp}
N 7400 1150 7440 1150 {lab=n8_sn}
N 7120 1180 7120 1210 {lab=vmid}
N 7480 1180 7480 1210 {lab=vmid}
N 7120 1210 7480 1210 {lab=vmid}
N 7300 1210 7300 1250 {lab=vmid}
C {lab_pin.sym} 7300 1250 0 0 {name=l31 lab=vmid}
N 7120 1150 7020 1150 {lab=vddtx}
C {lab_pin.sym} 7020 1150 0 0 {name=l32 lab=vddtx}
N 7480 1150 7650 1150 {lab=vss}
N 7650 1150 7650 1180 {lab=vss}
C {lab_pin.sym} 7650 1180 0 1 {name=l33 lab=vss}

T {txn s4} 4300 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1400 0 0 {name=Mn4ub l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up base, half the s8 base} 4430 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1400 0 0 {name=Mn4u0 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0, one 0.18 um LSB, near minimum width} 4830 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1400 0 0 {name=Mn4u1 l=0.13u w=0.18u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1400 0 0 {name=Mn4u2 l=0.13u w=0.18u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1400 0 0 {name=Mn4u3 l=0.13u w=0.18u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 1400 0 0 {name=Mn4u4 l=0.13u w=0.18u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1400 0 0 {name=Mn4u5 l=0.13u w=0.18u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 1440 0 0 0.15 0.15 {}
N 4300 1400 4380 1400 {lab=n4_ub}
N 4700 1400 4780 1400 {lab=n4_u0}
N 5100 1400 5180 1400 {lab=n4_u1}
N 5500 1400 5580 1400 {lab=n4_u2}
N 5900 1400 5980 1400 {lab=n4_u3}
N 6300 1400 6380 1400 {lab=n4_u4}
N 6700 1400 6780 1400 {lab=n4_u5}
N 4420 1350 4420 1400 {lab=vddtx}
N 4820 1350 4820 1400 {lab=vddtx}
N 5220 1350 5220 1400 {lab=vddtx}
N 5620 1350 5620 1400 {lab=vddtx}
N 6020 1350 6020 1400 {lab=vddtx}
N 6420 1350 6420 1400 {lab=vddtx}
N 6820 1350 6820 1400 {lab=vddtx}
N 4340 1350 6820 1350 {lab=vddtx}
C {lab_pin.sym} 4340 1350 0 0 {name=l34 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1560 0 0 {name=Mn4db l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down base, half the s8 base} 4430 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1560 0 0 {name=Mn4d0 l=0.4u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, L = 0.4 um so the LSB is 0.16 um wide} 4830 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1560 0 0 {name=Mn4d1 l=0.4u w=0.16u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, 2 LSB units} 5230 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1560 0 0 {name=Mn4d2 l=0.4u w=0.16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, 4 LSB units} 5630 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1560 0 0 {name=Mn4d3 l=0.4u w=0.16u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, 8 LSB units} 6030 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 1560 0 0 {name=Mn4d4 l=0.4u w=0.16u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, 16 LSB units} 6430 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 1560 0 0 {name=Mn4d5 l=0.4u w=0.16u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, 32 LSB units} 6830 1500 0 0 0.15 0.15 {}
N 4300 1560 4380 1560 {lab=n4_db}
N 4700 1560 4780 1560 {lab=n4_d0}
N 5100 1560 5180 1560 {lab=n4_d1}
N 5500 1560 5580 1560 {lab=n4_d2}
N 5900 1560 5980 1560 {lab=n4_d3}
N 6300 1560 6380 1560 {lab=n4_d4}
N 6700 1560 6780 1560 {lab=n4_d5}
N 4420 1560 4420 1610 {lab=vss}
N 4820 1560 4820 1610 {lab=vss}
N 5220 1560 5220 1610 {lab=vss}
N 5620 1560 5620 1610 {lab=vss}
N 6020 1560 6020 1610 {lab=vss}
N 6420 1560 6420 1610 {lab=vss}
N 6820 1560 6820 1610 {lab=vss}
N 4340 1610 6920 1610 {lab=vss}
C {lab_pin.sym} 4340 1610 0 0 {name=l35 lab=vss}
N 4420 1430 6820 1430 {}
N 4420 1530 6820 1530 {}
N 6820 1430 6820 1530 {}
N 6820 1480 7800 1480 {}
C {sg13g2_pr/rppd.sym} 7800 1540 0 0 {name=Rn4 w=2e-6 l=1.427e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 220 ohm, 55% of the leg} 7820 1480 0 0 0.15 0.15 {}
N 7800 1480 7800 1510 {}
N 7800 1570 7800 1600 {lab=txn}
N 7800 1600 8100 1600 {lab=txn}
C {sg13g2_pr/rppd.sym} 7300 1700 0 0 {name=Rn4h w=2e-6 l=0.7268e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 129 ohm, leaves 51 ohm to the gate at tt} 7320 1640 0 0 0.15 0.15 {}
N 7300 1480 7300 1670 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7460 1850 0 0 {name=Mn4sn l=0.13u w=125u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, half the s8 gate} 7560 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 1850 2 0 {name=Mn4sp l=0.13u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 6820 1900 0 0 0.15 0.15 {}
N 7300 1730 7300 1790 {}
N 7120 1790 7480 1790 {}
N 7120 1790 7120 1820 {}
N 7480 1790 7480 1820 {}
N 7160 1850 7200 1850 {lab=n4_sp}
N 7400 1850 7440 1850 {lab=n4_sn}
N 7120 1880 7120 1910 {lab=vmid}
N 7480 1880 7480 1910 {lab=vmid}
N 7120 1910 7480 1910 {lab=vmid}
N 7300 1910 7300 1950 {lab=vmid}
C {lab_pin.sym} 7300 1950 0 0 {name=l36 lab=vmid}
N 7120 1850 7020 1850 {lab=vddtx}
C {lab_pin.sym} 7020 1850 0 0 {name=l37 lab=vddtx}
N 7480 1850 7650 1850 {lab=vss}
N 7650 1850 7650 1880 {lab=vss}
C {lab_pin.sym} 7650 1880 0 1 {name=l38 lab=vss}

T {txn s2a} 6100 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 2100 0 0 {name=Mn2au l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, 120 ohm, 15% of the leg} 6350 2090 0 0 0.15 0.15 {}
N 6700 2100 6780 2100 {lab=n2a_u}
N 6820 2050 6820 2100 {lab=vddtx}
N 6760 2050 6820 2050 {lab=vddtx}
C {lab_pin.sym} 6760 2050 0 0 {name=l39 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 2260 0 0 {name=Mn2ad l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, 15% of the leg} 6350 2250 0 0 0.15 0.15 {}
N 6700 2260 6780 2260 {lab=n2a_d}
N 6820 2260 6820 2310 {lab=vss}
N 6760 2310 6920 2310 {lab=vss}
C {lab_pin.sym} 6760 2310 0 0 {name=l40 lab=vss}
N 6820 2130 6820 2230 {}
N 6820 2180 7800 2180 {}
C {sg13g2_pr/rppd.sym} 7800 2240 0 0 {name=Rn2a w=1e-6 l=2.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 680 ohm, 85% of the leg} 7820 2180 0 0 0.15 0.15 {}
N 7800 2180 7800 2210 {}
N 7800 2270 7800 2300 {lab=txn}
N 7800 2300 8100 2300 {lab=txn}
C {sg13g2_pr/rppd.sym} 7300 2400 0 0 {name=Rn2ah w=4e-6 l=0.5008e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 50 ohm, leaves 70 ohm to the gate at tt} 7320 2340 0 0 0.15 0.15 {}
N 7300 2180 7300 2370 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7460 2550 0 0 {name=Mn2asn l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, under 20% of the shunt leg at slow} 7560 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 2550 2 0 {name=Mn2asp l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 6820 2600 0 0 0.15 0.15 {}
N 7300 2430 7300 2490 {}
N 7120 2490 7480 2490 {}
N 7120 2490 7120 2520 {}
N 7480 2490 7480 2520 {}
N 7160 2550 7200 2550 {lab=n2a_sp}
N 7400 2550 7440 2550 {lab=n2a_sn}
N 7120 2580 7120 2610 {lab=vmid}
N 7480 2580 7480 2610 {lab=vmid}
N 7120 2610 7480 2610 {lab=vmid}
N 7300 2610 7300 2650 {lab=vmid}
C {lab_pin.sym} 7300 2650 0 0 {name=l41 lab=vmid}
N 7120 2550 7020 2550 {lab=vddtx}
C {lab_pin.sym} 7020 2550 0 0 {name=l42 lab=vddtx}
N 7480 2550 7650 2550 {lab=vss}
N 7650 2550 7650 2580 {lab=vss}
C {lab_pin.sym} 7650 2580 0 1 {name=l43 lab=vss}

T {txn s2b} 6100 2650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 2800 0 0 {name=Mn2bu l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, as in s2a} 6350 2790 0 0 0.15 0.15 {}
N 6700 2800 6780 2800 {lab=n2b_u}
N 6820 2750 6820 2800 {lab=vddtx}
N 6760 2750 6820 2750 {lab=vddtx}
C {lab_pin.sym} 6760 2750 0 0 {name=l44 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 2960 0 0 {name=Mn2bd l=0.13u w=6.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, as in s2a} 6350 2950 0 0 0.15 0.15 {}
N 6700 2960 6780 2960 {lab=n2b_d}
N 6820 2960 6820 3010 {lab=vss}
N 6760 3010 6920 3010 {lab=vss}
C {lab_pin.sym} 6760 3010 0 0 {name=l45 lab=vss}
N 6820 2830 6820 2930 {}
N 6820 2880 7800 2880 {}
C {sg13g2_pr/rppd.sym} 7800 2940 0 0 {name=Rn2b w=1e-6 l=2.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 680 ohm} 7820 2880 0 0 0.15 0.15 {}
N 7800 2880 7800 2910 {}
N 7800 2970 7800 3000 {lab=txn}
N 7800 3000 8100 3000 {lab=txn}
C {sg13g2_pr/rppd.sym} 7300 3100 0 0 {name=Rn2bh w=4e-6 l=0.5008e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 50 ohm} 7320 3040 0 0 0.15 0.15 {}
N 7300 2880 7300 3070 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7460 3250 0 0 {name=Mn2bsn l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, as in s2a} 7560 3300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 3250 2 0 {name=Mn2bsp l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 6820 3300 0 0 0.15 0.15 {}
N 7300 3130 7300 3190 {}
N 7120 3190 7480 3190 {}
N 7120 3190 7120 3220 {}
N 7480 3190 7480 3220 {}
N 7160 3250 7200 3250 {lab=n2b_sp}
N 7400 3250 7440 3250 {lab=n2b_sn}
N 7120 3280 7120 3310 {lab=vmid}
N 7480 3280 7480 3310 {lab=vmid}
N 7120 3310 7480 3310 {lab=vmid}
N 7300 3310 7300 3350 {lab=vmid}
C {lab_pin.sym} 7300 3350 0 0 {name=l46 lab=vmid}
N 7120 3250 7020 3250 {lab=vddtx}
C {lab_pin.sym} 7020 3250 0 0 {name=l47 lab=vddtx}
N 7480 3250 7650 3250 {lab=vss}
N 7650 3250 7650 3280 {lab=vss}
C {lab_pin.sym} 7650 3280 0 1 {name=l48 lab=vss}

T {txn s1} 6100 3350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 3500 0 0 {name=Mn1u l=0.13u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pull-up, half of s2} 6350 3490 0 0 0.15 0.15 {}
N 6700 3500 6780 3500 {lab=n1_u}
N 6820 3450 6820 3500 {lab=vddtx}
N 6760 3450 6820 3450 {lab=vddtx}
C {lab_pin.sym} 6760 3450 0 0 {name=l49 lab=vddtx}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 3660 0 0 {name=Mn1d l=0.13u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull-down, half of s2} 6350 3650 0 0 0.15 0.15 {}
N 6700 3660 6780 3660 {lab=n1_d}
N 6820 3660 6820 3710 {lab=vss}
N 6760 3710 6920 3710 {lab=vss}
C {lab_pin.sym} 6760 3710 0 0 {name=l50 lab=vss}
N 6820 3530 6820 3630 {}
N 6820 3580 7800 3580 {}
C {sg13g2_pr/rppd.sym} 7800 3640 0 0 {name=Rn1 w=0.5e-6 l=2.374e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {series 1360 ohm, 85% of the leg} 7820 3580 0 0 0.15 0.15 {}
N 7800 3580 7800 3610 {}
N 7800 3670 7800 3700 {lab=txn}
N 7800 3700 8100 3700 {lab=txn}
C {sg13g2_pr/rppd.sym} 7300 3800 0 0 {name=Rn1h w=2e-6 l=0.5015e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {shunt 100 ohm, leaves 140 ohm to the gate at tt} 7320 3740 0 0 0.15 0.15 {}
N 7300 3580 7300 3770 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7460 3950 0 0 {name=Mn1sn l=0.13u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt NMOS, half the s2 gate} 7560 4000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7140 3950 2 0 {name=Mn1sp l=0.13u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to its NMOS} 6820 4000 0 0 0.15 0.15 {}
N 7300 3830 7300 3890 {}
N 7120 3890 7480 3890 {}
N 7120 3890 7120 3920 {}
N 7480 3890 7480 3920 {}
N 7160 3950 7200 3950 {lab=n1_sp}
N 7400 3950 7440 3950 {lab=n1_sn}
N 7120 3980 7120 4010 {lab=vmid}
N 7480 3980 7480 4010 {lab=vmid}
N 7120 4010 7480 4010 {lab=vmid}
N 7300 4010 7300 4050 {lab=vmid}
C {lab_pin.sym} 7300 4050 0 0 {name=l51 lab=vmid}
N 7120 3950 7020 3950 {lab=vddtx}
C {lab_pin.sym} 7020 3950 0 0 {name=l52 lab=vddtx}
N 7480 3950 7650 3950 {lab=vss}
N 7650 3950 7650 3980 {lab=vss}
C {lab_pin.sym} 7650 3980 0 1 {name=l53 lab=vss}

N 8100 200 8100 3700 {lab=txn}
N 8100 200 8250 200 {lab=txn}

T {vmid, shared by the shunt legs of both pads} -100 4250 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 4400 0 0 {name=Rmidt w=0.5e-6 l=6.656e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm, holds vmid at vddtx/2 while no segment shunts} 20 4340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 4560 0 0 {name=Rmidb w=0.5e-6 l=6.656e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {20 kohm, the lower half} 20 4600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 4510 0 0 {name=Cmid1 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
T {four 27 um squares, 4.4 pF; the kit draws a MIM of at most 30 um} 620 4570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 4510 0 0 {name=Cmid2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 4510 0 0 {name=Cmid3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 4510 0 0 {name=Cmid4 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
N 0 4340 0 4370 {lab=vddtx}
C {lab_pin.sym} 0 4340 0 0 {name=l55 lab=vddtx}
N 0 4430 0 4530 {lab=vmid}
N 0 4480 1500 4480 {lab=vmid}
N -60 4480 0 4480 {lab=vmid}
C {lab_pin.sym} -60 4480 0 0 {name=l56 lab=vmid}
N 0 4590 0 4640 {lab=vss}
N 600 4540 600 4640 {lab=vss}
N 900 4540 900 4640 {lab=vss}
N 1200 4540 1200 4640 {lab=vss}
N 1500 4540 1500 4640 {lab=vss}
N 0 4640 1500 4640 {lab=vss}
C {lab_pin.sym} 1500 4640 0 1 {name=l57 lab=vss}
