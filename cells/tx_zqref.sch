v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3/4 vddtx and 1/4 vdd taps for the ZQ comparators, and the two track bounds of the shunt step on tap_hi} -400 -200 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=tap_hi}
C {opin.sym} -400 40 0 0 {name=p2 lab=tap_lo}
C {ipin.sym} -600 160 0 0 {name=p5 lab=rep_shunt}
C {ipin.sym} -600 200 0 0 {name=p6 lab=rep_bound}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 100 0 0 {name=p7 lab=vddtx}
T {four equal rhigh units from vddtx, 10 kohm, 120 uA: the pull-up copy balances against its own supply} -120 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=vddtx}
N 0 -60 0 -30 {lab=vddtx}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rtop w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {2.5 kohm, 28 um2 for matching, 1.9 kohm at each tap so kickback settles} 60 -10 0 0 0.15 0.15 {}
N 0 30 0 70 {lab=tap_34}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=Rhi w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 90 0 0 0.15 0.15 {}
N 0 130 0 170 {lab=tx_mid}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=Rlo w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 190 0 0 0.15 0.15 {}
N 0 230 0 270 {lab=tx_low}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rbot w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 290 0 0 0.15 0.15 {}
N 0 330 0 360 {lab=vss}
C {lab_pin.sym} 0 360 0 0 {name=l2 lab=vss}
N 0 50 100 50 {lab=tap_34}
C {lab_pin.sym} 100 50 0 1 {name=l3 lab=tap_34}
C {lab_pin.sym} 1400 50 0 0 {name=l7 lab=tap_hi}
N 1400 50 1500 50 {lab=tap_hi}
N 1500 50 1500 70 {lab=tap_hi}
N 1500 50 1600 50 {lab=tap_hi}
C {lab_pin.sym} 1600 50 0 1 {name=l8 lab=tap_hi}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=Chi model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, kickback settles in 4 ns} 1530 120 0 0 0.15 0.15 {}
N 1500 130 1500 160 {lab=vss}
C {lab_pin.sym} 1500 160 0 0 {name=l4 lab=vss}
T {the same four units from vdd: 1/4 vdd for the pull-down copy, whose reference goes to vdd} 260 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=vdd}
N 300 -60 300 -30 {lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rltop w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit as the vddtx string, 1.9 kohm at tap_lo} 360 -10 0 0 0.15 0.15 {}
N 300 30 300 70 {lab=lo_high}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=Rlhi w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit} 360 90 0 0 0.15 0.15 {}
N 300 130 300 170 {lab=lo_mid}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=Rllo w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit} 360 190 0 0 0.15 0.15 {}
N 300 230 300 270 {lab=tap_lo}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=Rlbot w=4e-6 l=7.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit} 360 290 0 0 0.15 0.15 {}
N 300 330 300 360 {lab=vss}
C {lab_pin.sym} 300 360 0 0 {name=l10 lab=vss}
N 300 250 500 250 {lab=tap_lo}
N 500 250 500 270 {lab=tap_lo}
N 500 250 600 250 {lab=tap_lo}
C {lab_pin.sym} 600 250 0 1 {name=l5 lab=tap_lo}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=Clo model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, same as tap_hi} 530 320 0 0 0.15 0.15 {}
N 500 330 500 360 {lab=vss}
C {lab_pin.sym} 500 360 0 0 {name=l6 lab=vss}

T {weak bound, 0.612 of the supplies: above it the weak track is nearer} -40 420 0 0 0.2 0.2 {}
T {0.543 vddtx + 0.069 vdd, as zq_pu of the bridge at that shunt ratio: 2.34 kohm at the tap} -40 445 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 480 0 0 {name=lw1 lab=vddtx}
N 0 480 0 510 {lab=vddtx}
C {sg13g2_pr/rhigh.sym} 0 540 0 0 {name=Rwtop w=4e-6 l=12.42e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {4.31 kohm} -120 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 480 0 0 {name=lw4 lab=vdd}
N 140 480 140 510 {lab=vdd}
C {sg13g2_pr/rhigh.sym} 140 540 0 0 {name=Rwsup w=2e-6 l=48.08e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {33.8 kohm, narrow to keep it short; 1% on it moves the tap 0.3 mV} 200 530 0 0 0.15 0.15 {}
N 140 570 140 590 {lab=tap_weak}
N 0 570 0 610 {lab=tap_weak}
N 0 590 140 590 {lab=tap_weak}
C {lab_pin.sym} 140 590 0 1 {name=lw2 lab=tap_weak}
C {sg13g2_pr/rhigh.sym} 0 640 0 0 {name=Rwbot w=4e-6 l=17.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 0 670 0 700 {lab=vss}
C {lab_pin.sym} 0 700 0 0 {name=lw3 lab=vss}
T {6.02 kohm, the same width as the 3/4 string, so the tap settles through the switch as tap_34 does} -40 740 0 0 0.15 0.15 {}
T {strong bound, 0.592 of the supplies: below it only fast, where the nominal row reads -6.65 dB at setting 16} 460 780 0 0 0.2 0.2 {}
T {0.513 vddtx + 0.079 vdd, 2.37 kohm at the tap} 460 805 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 480 0 0 {name=ls1 lab=vddtx}
N 600 480 600 510 {lab=vddtx}
C {sg13g2_pr/rhigh.sym} 600 540 0 0 {name=Rstop w=4e-6 l=13.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {4.63 kohm} 480 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 480 0 0 {name=ls4 lab=vdd}
N 740 480 740 510 {lab=vdd}
C {sg13g2_pr/rhigh.sym} 740 540 0 0 {name=Rssup w=2e-6 l=42.81e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {30.1 kohm} 770 600 0 0 0.15 0.15 {}
N 740 570 740 590 {lab=tap_strong}
N 600 570 600 610 {lab=tap_strong}
N 600 590 740 590 {lab=tap_strong}
C {lab_pin.sym} 740 590 0 1 {name=ls2 lab=tap_strong}
C {sg13g2_pr/rhigh.sym} 600 640 0 0 {name=Rsbot w=4e-6 l=16.84e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {5.82 kohm, same width} 480 630 0 0 0.15 0.15 {}
N 600 670 600 700 {lab=vss}
C {lab_pin.sym} 600 700 0 0 {name=ls3 lab=vss}
T {tap select, static, into the 2 pF hold capacitor only, so minimum size} 800 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MPshinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=lx1 lab=vdd}
C {lab_pin.sym} 920 -40 0 1 {name=lx2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=MNshinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=lx3 lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=lx4 lab=vss}
N 880 -40 880 60 {lab=rep_shunt}
N 840 10 880 10 {lab=rep_shunt}
C {lab_pin.sym} 840 10 0 0 {name=lx5 lab=rep_shunt}
N 920 -10 920 30 {lab=shuntb}
N 920 10 980 10 {lab=shuntb}
C {lab_pin.sym} 980 10 0 1 {name=lx6 lab=shuntb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MPbdinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=lx7 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=lx8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNbdinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=lx9 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=lx10 lab=vss}
N 880 200 880 300 {lab=rep_bound}
N 840 250 880 250 {lab=rep_bound}
C {lab_pin.sym} 840 250 0 0 {name=lx11 lab=rep_bound}
N 920 230 920 270 {lab=boundb}
N 920 250 980 250 {lab=boundb}
C {lab_pin.sym} 980 250 0 1 {name=lx12 lab=boundb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPwsela l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=lx13 lab=vdd}
C {lab_pin.sym} 920 440 0 1 {name=lx14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MPwselb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=lx15 lab=vdd}
N 920 470 920 490 {lab=wsel_s}
N 920 550 920 590 {lab=weak_on}
N 920 590 1020 590 {lab=weak_on}
N 1020 590 1080 590 {lab=weak_on}
C {lab_pin.sym} 1080 590 0 1 {name=lx16 lab=weak_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MNwsela l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 620 0 0 {name=MNwselb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 1 {name=lx17 lab=vss}
C {lab_pin.sym} 1020 620 0 1 {name=lx18 lab=vss}
N 920 650 1020 650 {lab=vss}
C {lab_pin.sym} 920 650 0 0 {name=lx19 lab=vss}
N 880 440 860 440 {lab=shuntb}
N 860 440 860 620 {lab=shuntb}
N 860 620 880 620 {lab=shuntb}
C {lab_pin.sym} 860 530 0 0 {name=lx20 lab=shuntb}
C {lab_pin.sym} 880 520 0 0 {name=lx21 lab=rep_bound}
C {lab_pin.sym} 980 620 0 0 {name=lx22 lab=rep_bound}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 760 0 0 {name=MPssela l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 1 {name=lx23 lab=vdd}
C {lab_pin.sym} 920 760 0 1 {name=lx24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 840 0 0 {name=MPsselb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 840 0 1 {name=lx25 lab=vdd}
N 920 790 920 810 {lab=ssel_s}
N 920 870 920 910 {lab=strong_on}
N 920 910 1020 910 {lab=strong_on}
N 1020 910 1080 910 {lab=strong_on}
C {lab_pin.sym} 1080 910 0 1 {name=lx26 lab=strong_on}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 940 0 0 {name=MNssela l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=MNsselb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 940 0 1 {name=lx27 lab=vss}
C {lab_pin.sym} 1020 940 0 1 {name=lx28 lab=vss}
N 920 970 1020 970 {lab=vss}
C {lab_pin.sym} 920 970 0 0 {name=lx29 lab=vss}
N 880 760 860 760 {lab=shuntb}
N 860 760 860 940 {lab=shuntb}
N 860 940 880 940 {lab=shuntb}
C {lab_pin.sym} 860 850 0 0 {name=lx30 lab=shuntb}
C {lab_pin.sym} 880 840 0 0 {name=lx31 lab=boundb}
C {lab_pin.sym} 980 940 0 0 {name=lx32 lab=boundb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPwinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=lx33 lab=vdd}
C {lab_pin.sym} 1320 500 0 1 {name=lx34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNwinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=lx35 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=lx36 lab=vss}
N 1280 500 1280 600 {lab=weak_on}
N 1240 550 1280 550 {lab=weak_on}
C {lab_pin.sym} 1240 550 0 0 {name=lx37 lab=weak_on}
N 1320 530 1320 570 {lab=weak_onb}
N 1320 550 1380 550 {lab=weak_onb}
C {lab_pin.sym} 1380 550 0 1 {name=lx38 lab=weak_onb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 820 0 0 {name=MPsinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 790 0 1 {name=lx39 lab=vdd}
C {lab_pin.sym} 1320 820 0 1 {name=lx40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=MNsinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 950 0 1 {name=lx41 lab=vss}
C {lab_pin.sym} 1320 920 0 1 {name=lx42 lab=vss}
N 1280 820 1280 920 {lab=strong_on}
N 1240 870 1280 870 {lab=strong_on}
C {lab_pin.sym} 1240 870 0 0 {name=lx43 lab=strong_on}
N 1320 850 1320 890 {lab=strong_onb}
N 1320 870 1380 870 {lab=strong_onb}
C {lab_pin.sym} 1380 870 0 1 {name=lx44 lab=strong_onb}
T {transmission gates onto tap_hi, 4 um each, well below the 2.4 kohm of a divider, so the tap settles within the comparison that each decision skips} 1700 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNg34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=lx45 lab=shuntb}
C {lab_pin.sym} 1820 0 0 1 {name=lx46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPg34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=lx47 lab=rep_shunt}
C {lab_pin.sym} 2020 0 0 1 {name=lx48 lab=vdd}
N 1820 -30 2020 -30 {lab=tap_34}
C {lab_pin.sym} 1820 -30 0 0 {name=lx49 lab=tap_34}
N 1820 30 2020 30 {lab=tap_hi}
N 2020 30 2080 30 {lab=tap_hi}
C {lab_pin.sym} 2080 30 0 1 {name=lx50 lab=tap_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MNgw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 240 0 0 {name=lx51 lab=weak_on}
C {lab_pin.sym} 1820 240 0 1 {name=lx52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=MPgw l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 240 0 0 {name=lx53 lab=weak_onb}
C {lab_pin.sym} 2020 240 0 1 {name=lx54 lab=vdd}
N 1820 210 2020 210 {lab=tap_weak}
C {lab_pin.sym} 1820 210 0 0 {name=lx55 lab=tap_weak}
N 1820 270 2020 270 {lab=tap_hi}
N 2020 270 2080 270 {lab=tap_hi}
C {lab_pin.sym} 2080 270 0 1 {name=lx56 lab=tap_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=MNgs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 480 0 0 {name=lx57 lab=strong_on}
C {lab_pin.sym} 1820 480 0 1 {name=lx58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=MPgs l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 480 0 0 {name=lx59 lab=strong_onb}
C {lab_pin.sym} 2020 480 0 1 {name=lx60 lab=vdd}
N 1820 450 2020 450 {lab=tap_strong}
C {lab_pin.sym} 1820 450 0 0 {name=lx61 lab=tap_strong}
N 1820 510 2020 510 {lab=tap_hi}
N 2020 510 2080 510 {lab=tap_hi}
C {lab_pin.sym} 2080 510 0 1 {name=lx62 lab=tap_hi}
