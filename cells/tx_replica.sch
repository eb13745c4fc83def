v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ZQ replica: one s8 pull-up copy and one s8 pull-down copy on their own codes, and one copy of the s8 shunt leg} -1200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=rep_en}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=rep_step}
C {ipin.sym} -1200 560 0 0 {name=p20 lab=rep_shunt}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=rep_pu0}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=rep_pu1}
C {ipin.sym} -1200 160 0 0 {name=p5 lab=rep_pu2}
C {ipin.sym} -1200 200 0 0 {name=p6 lab=rep_pu3}
C {ipin.sym} -1200 240 0 0 {name=p7 lab=rep_pu4}
C {ipin.sym} -1200 280 0 0 {name=p8 lab=rep_pu5}
C {ipin.sym} -1200 320 0 0 {name=p9 lab=rep_pd0}
C {ipin.sym} -1200 360 0 0 {name=p10 lab=rep_pd1}
C {ipin.sym} -1200 400 0 0 {name=p11 lab=rep_pd2}
C {ipin.sym} -1200 440 0 0 {name=p12 lab=rep_pd3}
C {ipin.sym} -1200 480 0 0 {name=p13 lab=rep_pd4}
C {ipin.sym} -1200 520 0 0 {name=p14 lab=rep_pd5}
C {iopin.sym} -1000 560 0 0 {name=p15 lab=zq_pu}
C {iopin.sym} -1000 600 0 0 {name=p16 lab=zq_pd}
C {iopin.sym} -1000 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -1000 680 0 0 {name=p18 lab=vddtx}
C {iopin.sym} -1000 720 0 0 {name=p19 lab=vss}

T {step decode, static, so minimum size} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPstep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=ls1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=ls2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNstep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=ls3 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=ls4 lab=vss}
N -20 0 -20 100 {lab=rep_step}
N -60 50 -20 50 {lab=rep_step}
C {lab_pin.sym} -60 50 0 0 {name=ls5 lab=rep_step}
N 20 30 20 70 {lab=stepb}
N 20 50 80 50 {lab=stepb}
C {lab_pin.sym} 80 50 0 1 {name=ls6 lab=stepb}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPpuena l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPpuenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 420 -30 {lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=ls7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=ls8 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=ls9 lab=vdd}
N 320 30 420 30 {lab=pu_onb}
N 320 30 320 70 {lab=pu_onb}
N 420 30 480 30 {lab=pu_onb}
C {lab_pin.sym} 480 30 0 1 {name=ls10 lab=pu_onb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNpuena l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=MNpuenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=ls11 lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=ls12 lab=vss}
N 320 130 320 150 {lab=pu_stack}
C {lab_pin.sym} 320 210 0 1 {name=ls13 lab=vss}
N 280 0 280 100 {lab=rep_en}
N 240 50 280 50 {lab=rep_en}
C {lab_pin.sym} 240 50 0 0 {name=ls14 lab=rep_en}
C {lab_pin.sym} 380 0 0 0 {name=ls15 lab=pu_sel}
C {lab_pin.sym} 280 180 0 0 {name=ls16 lab=pu_sel}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPpuon l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=ls17 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=ls18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNpuon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=ls19 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=ls20 lab=vss}
N 680 0 680 100 {lab=pu_onb}
N 640 50 680 50 {lab=pu_onb}
C {lab_pin.sym} 640 50 0 0 {name=ls21 lab=pu_onb}
N 720 30 720 70 {lab=pu_on}
N 720 50 780 50 {lab=pu_on}
C {lab_pin.sym} 780 50 0 1 {name=ls22 lab=pu_on}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPpdena l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPpdenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 -30 1120 -30 {lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=ls23 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=ls24 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=ls25 lab=vdd}
N 1020 30 1120 30 {lab=pd_onb}
N 1020 30 1020 70 {lab=pd_onb}
N 1120 30 1180 30 {lab=pd_onb}
C {lab_pin.sym} 1180 30 0 1 {name=ls26 lab=pd_onb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNpdena l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=MNpdenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=ls27 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=ls28 lab=vss}
N 1020 130 1020 150 {lab=pd_stack}
C {lab_pin.sym} 1020 210 0 1 {name=ls29 lab=vss}
N 980 0 980 100 {lab=rep_en}
N 940 50 980 50 {lab=rep_en}
C {lab_pin.sym} 940 50 0 0 {name=ls30 lab=rep_en}
C {lab_pin.sym} 1080 0 0 0 {name=ls31 lab=pd_sel}
C {lab_pin.sym} 980 180 0 0 {name=ls32 lab=pd_sel}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPpdon l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=ls33 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=ls34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNpdon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=ls35 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=ls36 lab=vss}
N 1380 0 1380 100 {lab=pd_onb}
N 1340 50 1380 50 {lab=pd_onb}
C {lab_pin.sym} 1340 50 0 0 {name=ls37 lab=pd_onb}
N 1420 30 1420 70 {lab=pd_on}
N 1420 50 1480 50 {lab=pd_on}
C {lab_pin.sym} 1480 50 0 1 {name=ls38 lab=pd_on}

T {pull-up finger gates, one NAND a bit as in the pre-driver, static} -40 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPua0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=MPub0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 470 120 470 {lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=lu1 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=lu2 lab=vdd}
C {lab_pin.sym} 120 500 0 1 {name=lu3 lab=vdd}
N 20 530 120 530 {lab=pug0}
N 20 530 20 570 {lab=pug0}
N 120 530 180 530 {lab=pug0}
C {lab_pin.sym} 180 530 0 1 {name=lu4 lab=pug0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNua0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MNub0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=lu5 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=lu6 lab=vss}
N 20 630 20 650 {lab=pus0}
C {lab_pin.sym} 20 710 0 1 {name=lu7 lab=vss}
N -20 500 -20 600 {lab=pu_on}
N -60 550 -20 550 {lab=pu_on}
C {lab_pin.sym} -60 550 0 0 {name=lu8 lab=pu_on}
C {lab_pin.sym} 80 500 0 0 {name=lu9 lab=rep_pu0}
C {lab_pin.sym} -20 680 0 0 {name=lu10 lab=rep_pu0}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPua1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPub1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 470 420 470 {lab=vdd}
C {lab_pin.sym} 320 470 0 0 {name=lu11 lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=lu12 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=lu13 lab=vdd}
N 320 530 420 530 {lab=pug1}
N 320 530 320 570 {lab=pug1}
N 420 530 480 530 {lab=pug1}
C {lab_pin.sym} 480 530 0 1 {name=lu14 lab=pug1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNua1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=MNub1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 600 0 1 {name=lu15 lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=lu16 lab=vss}
N 320 630 320 650 {lab=pus1}
C {lab_pin.sym} 320 710 0 1 {name=lu17 lab=vss}
N 280 500 280 600 {lab=pu_on}
N 240 550 280 550 {lab=pu_on}
C {lab_pin.sym} 240 550 0 0 {name=lu18 lab=pu_on}
C {lab_pin.sym} 380 500 0 0 {name=lu19 lab=rep_pu1}
C {lab_pin.sym} 280 680 0 0 {name=lu20 lab=rep_pu1}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPua2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MPub2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 470 720 470 {lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=lu21 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=lu22 lab=vdd}
C {lab_pin.sym} 720 500 0 1 {name=lu23 lab=vdd}
N 620 530 720 530 {lab=pug2}
N 620 530 620 570 {lab=pug2}
N 720 530 780 530 {lab=pug2}
C {lab_pin.sym} 780 530 0 1 {name=lu24 lab=pug2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNua2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MNub2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 600 0 1 {name=lu25 lab=vss}
C {lab_pin.sym} 620 680 0 1 {name=lu26 lab=vss}
N 620 630 620 650 {lab=pus2}
C {lab_pin.sym} 620 710 0 1 {name=lu27 lab=vss}
N 580 500 580 600 {lab=pu_on}
N 540 550 580 550 {lab=pu_on}
C {lab_pin.sym} 540 550 0 0 {name=lu28 lab=pu_on}
C {lab_pin.sym} 680 500 0 0 {name=lu29 lab=rep_pu2}
C {lab_pin.sym} 580 680 0 0 {name=lu30 lab=rep_pu2}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPua3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPub3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 470 1020 470 {lab=vdd}
C {lab_pin.sym} 920 470 0 0 {name=lu31 lab=vdd}
C {lab_pin.sym} 920 500 0 1 {name=lu32 lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=lu33 lab=vdd}
N 920 530 1020 530 {lab=pug3}
N 920 530 920 570 {lab=pug3}
N 1020 530 1080 530 {lab=pug3}
C {lab_pin.sym} 1080 530 0 1 {name=lu34 lab=pug3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNua3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 680 0 0 {name=MNub3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 600 0 1 {name=lu35 lab=vss}
C {lab_pin.sym} 920 680 0 1 {name=lu36 lab=vss}
N 920 630 920 650 {lab=pus3}
C {lab_pin.sym} 920 710 0 1 {name=lu37 lab=vss}
N 880 500 880 600 {lab=pu_on}
N 840 550 880 550 {lab=pu_on}
C {lab_pin.sym} 840 550 0 0 {name=lu38 lab=pu_on}
C {lab_pin.sym} 980 500 0 0 {name=lu39 lab=rep_pu3}
C {lab_pin.sym} 880 680 0 0 {name=lu40 lab=rep_pu3}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPua4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPub4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 470 1320 470 {lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=lu41 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=lu42 lab=vdd}
C {lab_pin.sym} 1320 500 0 1 {name=lu43 lab=vdd}
N 1220 530 1320 530 {lab=pug4}
N 1220 530 1220 570 {lab=pug4}
N 1320 530 1380 530 {lab=pug4}
C {lab_pin.sym} 1380 530 0 1 {name=lu44 lab=pug4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNua4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MNub4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 600 0 1 {name=lu45 lab=vss}
C {lab_pin.sym} 1220 680 0 1 {name=lu46 lab=vss}
N 1220 630 1220 650 {lab=pus4}
C {lab_pin.sym} 1220 710 0 1 {name=lu47 lab=vss}
N 1180 500 1180 600 {lab=pu_on}
N 1140 550 1180 550 {lab=pu_on}
C {lab_pin.sym} 1140 550 0 0 {name=lu48 lab=pu_on}
C {lab_pin.sym} 1280 500 0 0 {name=lu49 lab=rep_pu4}
C {lab_pin.sym} 1180 680 0 0 {name=lu50 lab=rep_pu4}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPua5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPub5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 470 1620 470 {lab=vdd}
C {lab_pin.sym} 1520 470 0 0 {name=lu51 lab=vdd}
C {lab_pin.sym} 1520 500 0 1 {name=lu52 lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=lu53 lab=vdd}
N 1520 530 1620 530 {lab=pug5}
N 1520 530 1520 570 {lab=pug5}
N 1620 530 1680 530 {lab=pug5}
C {lab_pin.sym} 1680 530 0 1 {name=lu54 lab=pug5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MNua5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 680 0 0 {name=MNub5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 600 0 1 {name=lu55 lab=vss}
C {lab_pin.sym} 1520 680 0 1 {name=lu56 lab=vss}
N 1520 630 1520 650 {lab=pus5}
C {lab_pin.sym} 1520 710 0 1 {name=lu57 lab=vss}
N 1480 500 1480 600 {lab=pu_on}
N 1440 550 1480 550 {lab=pu_on}
C {lab_pin.sym} 1440 550 0 0 {name=lu58 lab=pu_on}
C {lab_pin.sym} 1580 500 0 0 {name=lu59 lab=rep_pu5}
C {lab_pin.sym} 1480 680 0 0 {name=lu60 lab=rep_pu5}

T {pull-down finger gates, inverted code bit and a NOR a bit as in the pre-driver, static} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPpdi0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=ld2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNpdi0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=ld4 lab=vss}
N -20 1000 -20 1100 {lab=rep_pd0}
N -60 1050 -20 1050 {lab=rep_pd0}
C {lab_pin.sym} -60 1050 0 0 {name=ld5 lab=rep_pd0}
N 20 1030 20 1070 {lab=pdb0}
N 20 1050 80 1050 {lab=pdb0}
C {lab_pin.sym} 80 1050 0 1 {name=ld6 lab=pdb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPna0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=ld7 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=ld8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1080 0 0 {name=MPnb0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1080 0 1 {name=ld9 lab=vdd}
C {lab_pin.sym} 180 1080 0 0 {name=ld10 lab=pdb0}
N 220 1030 220 1050 {lab=pds0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=MNna0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=MNnb0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1180 0 1 {name=ld11 lab=vss}
C {lab_pin.sym} 320 1180 0 1 {name=ld12 lab=vss}
C {lab_pin.sym} 280 1180 0 0 {name=ld13 lab=pdb0}
N 220 1110 220 1150 {lab=pdg0}
N 220 1150 320 1150 {lab=pdg0}
N 320 1150 380 1150 {lab=pdg0}
C {lab_pin.sym} 380 1150 0 1 {name=ld14 lab=pdg0}
N 220 1210 320 1210 {lab=vss}
C {lab_pin.sym} 220 1210 0 0 {name=ld15 lab=vss}
N 180 1000 140 1000 {lab=pd_onb}
N 140 1000 140 1180 {lab=pd_onb}
N 140 1180 180 1180 {lab=pd_onb}
N 100 1090 140 1090 {lab=pd_onb}
C {lab_pin.sym} 100 1090 0 0 {name=ld16 lab=pd_onb}

C {sg13g2_pr/sg13_lv_pmos.sym} 450 1000 0 0 {name=MPpdi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 970 0 1 {name=ld17 lab=vdd}
C {lab_pin.sym} 470 1000 0 1 {name=ld18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1100 0 0 {name=MNpdi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1130 0 1 {name=ld19 lab=vss}
C {lab_pin.sym} 470 1100 0 1 {name=ld20 lab=vss}
N 430 1000 430 1100 {lab=rep_pd1}
N 390 1050 430 1050 {lab=rep_pd1}
C {lab_pin.sym} 390 1050 0 0 {name=ld21 lab=rep_pd1}
N 470 1030 470 1070 {lab=pdb1}
N 470 1050 530 1050 {lab=pdb1}
C {lab_pin.sym} 530 1050 0 1 {name=ld22 lab=pdb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1000 0 0 {name=MPna1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 970 0 1 {name=ld23 lab=vdd}
C {lab_pin.sym} 670 1000 0 1 {name=ld24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1080 0 0 {name=MPnb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1080 0 1 {name=ld25 lab=vdd}
C {lab_pin.sym} 630 1080 0 0 {name=ld26 lab=pdb1}
N 670 1030 670 1050 {lab=pds1}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1180 0 0 {name=MNna1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1180 0 0 {name=MNnb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 1180 0 1 {name=ld27 lab=vss}
C {lab_pin.sym} 770 1180 0 1 {name=ld28 lab=vss}
C {lab_pin.sym} 730 1180 0 0 {name=ld29 lab=pdb1}
N 670 1110 670 1150 {lab=pdg1}
N 670 1150 770 1150 {lab=pdg1}
N 770 1150 830 1150 {lab=pdg1}
C {lab_pin.sym} 830 1150 0 1 {name=ld30 lab=pdg1}
N 670 1210 770 1210 {lab=vss}
C {lab_pin.sym} 670 1210 0 0 {name=ld31 lab=vss}
N 630 1000 590 1000 {lab=pd_onb}
N 590 1000 590 1180 {lab=pd_onb}
N 590 1180 630 1180 {lab=pd_onb}
N 550 1090 590 1090 {lab=pd_onb}
C {lab_pin.sym} 550 1090 0 0 {name=ld32 lab=pd_onb}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPpdi2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=ld33 lab=vdd}
C {lab_pin.sym} 920 1000 0 1 {name=ld34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MNpdi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1130 0 1 {name=ld35 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=ld36 lab=vss}
N 880 1000 880 1100 {lab=rep_pd2}
N 840 1050 880 1050 {lab=rep_pd2}
C {lab_pin.sym} 840 1050 0 0 {name=ld37 lab=rep_pd2}
N 920 1030 920 1070 {lab=pdb2}
N 920 1050 980 1050 {lab=pdb2}
C {lab_pin.sym} 980 1050 0 1 {name=ld38 lab=pdb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MPna2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=ld39 lab=vdd}
C {lab_pin.sym} 1120 1000 0 1 {name=ld40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1080 0 0 {name=MPnb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1080 0 1 {name=ld41 lab=vdd}
C {lab_pin.sym} 1080 1080 0 0 {name=ld42 lab=pdb2}
N 1120 1030 1120 1050 {lab=pds2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MNna2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1180 0 0 {name=MNnb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1180 0 1 {name=ld43 lab=vss}
C {lab_pin.sym} 1220 1180 0 1 {name=ld44 lab=vss}
C {lab_pin.sym} 1180 1180 0 0 {name=ld45 lab=pdb2}
N 1120 1110 1120 1150 {lab=pdg2}
N 1120 1150 1220 1150 {lab=pdg2}
N 1220 1150 1280 1150 {lab=pdg2}
C {lab_pin.sym} 1280 1150 0 1 {name=ld46 lab=pdg2}
N 1120 1210 1220 1210 {lab=vss}
C {lab_pin.sym} 1120 1210 0 0 {name=ld47 lab=vss}
N 1080 1000 1040 1000 {lab=pd_onb}
N 1040 1000 1040 1180 {lab=pd_onb}
N 1040 1180 1080 1180 {lab=pd_onb}
N 1000 1090 1040 1090 {lab=pd_onb}
C {lab_pin.sym} 1000 1090 0 0 {name=ld48 lab=pd_onb}

C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1000 0 0 {name=MPpdi3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 970 0 1 {name=ld49 lab=vdd}
C {lab_pin.sym} 1370 1000 0 1 {name=ld50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1100 0 0 {name=MNpdi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1130 0 1 {name=ld51 lab=vss}
C {lab_pin.sym} 1370 1100 0 1 {name=ld52 lab=vss}
N 1330 1000 1330 1100 {lab=rep_pd3}
N 1290 1050 1330 1050 {lab=rep_pd3}
C {lab_pin.sym} 1290 1050 0 0 {name=ld53 lab=rep_pd3}
N 1370 1030 1370 1070 {lab=pdb3}
N 1370 1050 1430 1050 {lab=pdb3}
C {lab_pin.sym} 1430 1050 0 1 {name=ld54 lab=pdb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1000 0 0 {name=MPna3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 970 0 1 {name=ld55 lab=vdd}
C {lab_pin.sym} 1570 1000 0 1 {name=ld56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 1080 0 0 {name=MPnb3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 1080 0 1 {name=ld57 lab=vdd}
C {lab_pin.sym} 1530 1080 0 0 {name=ld58 lab=pdb3}
N 1570 1030 1570 1050 {lab=pds3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1180 0 0 {name=MNna3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1180 0 0 {name=MNnb3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 1180 0 1 {name=ld59 lab=vss}
C {lab_pin.sym} 1670 1180 0 1 {name=ld60 lab=vss}
C {lab_pin.sym} 1630 1180 0 0 {name=ld61 lab=pdb3}
N 1570 1110 1570 1150 {lab=pdg3}
N 1570 1150 1670 1150 {lab=pdg3}
N 1670 1150 1730 1150 {lab=pdg3}
C {lab_pin.sym} 1730 1150 0 1 {name=ld62 lab=pdg3}
N 1570 1210 1670 1210 {lab=vss}
C {lab_pin.sym} 1570 1210 0 0 {name=ld63 lab=vss}
N 1530 1000 1490 1000 {lab=pd_onb}
N 1490 1000 1490 1180 {lab=pd_onb}
N 1490 1180 1530 1180 {lab=pd_onb}
N 1450 1090 1490 1090 {lab=pd_onb}
C {lab_pin.sym} 1450 1090 0 0 {name=ld64 lab=pd_onb}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPpdi4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=ld65 lab=vdd}
C {lab_pin.sym} 1820 1000 0 1 {name=ld66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNpdi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=ld67 lab=vss}
C {lab_pin.sym} 1820 1100 0 1 {name=ld68 lab=vss}
N 1780 1000 1780 1100 {lab=rep_pd4}
N 1740 1050 1780 1050 {lab=rep_pd4}
C {lab_pin.sym} 1740 1050 0 0 {name=ld69 lab=rep_pd4}
N 1820 1030 1820 1070 {lab=pdb4}
N 1820 1050 1880 1050 {lab=pdb4}
C {lab_pin.sym} 1880 1050 0 1 {name=ld70 lab=pdb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPna4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=ld71 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=ld72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1080 0 0 {name=MPnb4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1080 0 1 {name=ld73 lab=vdd}
C {lab_pin.sym} 1980 1080 0 0 {name=ld74 lab=pdb4}
N 2020 1030 2020 1050 {lab=pds4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1180 0 0 {name=MNna4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1180 0 0 {name=MNnb4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1180 0 1 {name=ld75 lab=vss}
C {lab_pin.sym} 2120 1180 0 1 {name=ld76 lab=vss}
C {lab_pin.sym} 2080 1180 0 0 {name=ld77 lab=pdb4}
N 2020 1110 2020 1150 {lab=pdg4}
N 2020 1150 2120 1150 {lab=pdg4}
N 2120 1150 2180 1150 {lab=pdg4}
C {lab_pin.sym} 2180 1150 0 1 {name=ld78 lab=pdg4}
N 2020 1210 2120 1210 {lab=vss}
C {lab_pin.sym} 2020 1210 0 0 {name=ld79 lab=vss}
N 1980 1000 1940 1000 {lab=pd_onb}
N 1940 1000 1940 1180 {lab=pd_onb}
N 1940 1180 1980 1180 {lab=pd_onb}
N 1900 1090 1940 1090 {lab=pd_onb}
C {lab_pin.sym} 1900 1090 0 0 {name=ld80 lab=pd_onb}

C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1000 0 0 {name=MPpdi5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 970 0 1 {name=ld81 lab=vdd}
C {lab_pin.sym} 2270 1000 0 1 {name=ld82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1100 0 0 {name=MNpdi5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1130 0 1 {name=ld83 lab=vss}
C {lab_pin.sym} 2270 1100 0 1 {name=ld84 lab=vss}
N 2230 1000 2230 1100 {lab=rep_pd5}
N 2190 1050 2230 1050 {lab=rep_pd5}
C {lab_pin.sym} 2190 1050 0 0 {name=ld85 lab=rep_pd5}
N 2270 1030 2270 1070 {lab=pdb5}
N 2270 1050 2330 1050 {lab=pdb5}
C {lab_pin.sym} 2330 1050 0 1 {name=ld86 lab=pdb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1000 0 0 {name=MPna5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 970 0 1 {name=ld87 lab=vdd}
C {lab_pin.sym} 2470 1000 0 1 {name=ld88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1080 0 0 {name=MPnb5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1080 0 1 {name=ld89 lab=vdd}
C {lab_pin.sym} 2430 1080 0 0 {name=ld90 lab=pdb5}
N 2470 1030 2470 1050 {lab=pds5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1180 0 0 {name=MNna5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1180 0 0 {name=MNnb5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1180 0 1 {name=ld91 lab=vss}
C {lab_pin.sym} 2570 1180 0 1 {name=ld92 lab=vss}
C {lab_pin.sym} 2530 1180 0 0 {name=ld93 lab=pdb5}
N 2470 1110 2470 1150 {lab=pdg5}
N 2470 1150 2570 1150 {lab=pdg5}
N 2570 1150 2630 1150 {lab=pdg5}
C {lab_pin.sym} 2630 1150 0 1 {name=ld94 lab=pdg5}
N 2470 1210 2570 1210 {lab=vss}
C {lab_pin.sym} 2470 1210 0 0 {name=ld95 lab=vss}
N 2430 1000 2390 1000 {lab=pd_onb}
N 2390 1000 2390 1180 {lab=pd_onb}
N 2390 1180 2430 1180 {lab=pd_onb}
N 2350 1090 2390 1090 {lab=pd_onb}
C {lab_pin.sym} 2350 1090 0 0 {name=ld96 lab=pd_onb}

T {pull-up copy: the s8 pull-up of tx_outstage, same fingers and rppd, on vddtx} 2960 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=Mpubase l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {base, on at every code} 2940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=Mpu0 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {LSB, 0.6 to 1.7% of the leg over the corners} 3060 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=Mpu1 l=0.13u w=0.44u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=Mpu2 l=0.13u w=0.44u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=Mpu3 l=0.13u w=0.44u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=Mpu4 l=0.13u w=0.44u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=Mpu5 l=0.13u w=0.44u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
T {binary, units of the LSB finger} 3160 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 2980 0 0 0 {name=lr1 lab=pu_onb}
C {lab_pin.sym} 3080 0 0 0 {name=lr2 lab=pug0}
C {lab_pin.sym} 3180 0 0 0 {name=lr3 lab=pug1}
C {lab_pin.sym} 3280 0 0 0 {name=lr4 lab=pug2}
C {lab_pin.sym} 3380 0 0 0 {name=lr5 lab=pug3}
C {lab_pin.sym} 3480 0 0 0 {name=lr6 lab=pug4}
C {lab_pin.sym} 3580 0 0 0 {name=lr7 lab=pug5}
C {lab_pin.sym} 3020 0 0 1 {name=lr8 lab=vddtx}
C {lab_pin.sym} 3120 0 0 1 {name=lr9 lab=vddtx}
C {lab_pin.sym} 3220 0 0 1 {name=lr10 lab=vddtx}
C {lab_pin.sym} 3320 0 0 1 {name=lr11 lab=vddtx}
C {lab_pin.sym} 3420 0 0 1 {name=lr12 lab=vddtx}
C {lab_pin.sym} 3520 0 0 1 {name=lr13 lab=vddtx}
C {lab_pin.sym} 3620 0 0 1 {name=lr14 lab=vddtx}
N 3020 -30 3620 -30 {lab=vddtx}
C {lab_pin.sym} 3020 -30 0 0 {name=lr15 lab=vddtx}
N 3020 30 3620 30 {lab=pu_i}
N 3620 30 3820 30 {lab=pu_i}
N 3720 30 3720 70 {lab=pu_i}
C {sg13g2_pr/rppd.sym} 3720 100 0 0 {name=Rpu w=4e-6 l=1.425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {s8 rppd, about half the 200 ohm leg} 3740 140 0 0 0.15 0.15 {}
N 3720 130 3720 170 {lab=zq_pu}
C {lab_pin.sym} 3720 170 0 0 {name=lr16 lab=zq_pu}
N 3820 30 3820 70 {lab=pu_i}
C {capa.sym} 3820 100 0 0 {name=Cpui m=1 value=10f}
T {wire-load estimate} 3840 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 130 0 1 {name=lr17 lab=vss}

T {pull-down copy: the s8 pull-down of tx_outstage, same fingers and rppd} 2960 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Mpdbase l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {base, on at every code} 2940 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 600 0 0 {name=Mpd0 l=0.4u w=0.355u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {LSB, long channel keeps one finger near 1% of the leg} 3060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=Mpd1 l=0.4u w=0.355u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=Mpd2 l=0.4u w=0.355u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=Mpd3 l=0.4u w=0.355u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=Mpd4 l=0.4u w=0.355u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 600 0 0 {name=Mpd5 l=0.4u w=0.355u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {binary, units of the LSB finger} 3160 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 2980 600 0 0 {name=lr18 lab=pd_on}
C {lab_pin.sym} 3080 600 0 0 {name=lr19 lab=pdg0}
C {lab_pin.sym} 3180 600 0 0 {name=lr20 lab=pdg1}
C {lab_pin.sym} 3280 600 0 0 {name=lr21 lab=pdg2}
C {lab_pin.sym} 3380 600 0 0 {name=lr22 lab=pdg3}
C {lab_pin.sym} 3480 600 0 0 {name=lr23 lab=pdg4}
C {lab_pin.sym} 3580 600 0 0 {name=lr24 lab=pdg5}
C {lab_pin.sym} 3020 600 0 1 {name=lr25 lab=vss}
C {lab_pin.sym} 3120 600 0 1 {name=lr26 lab=vss}
C {lab_pin.sym} 3220 600 0 1 {name=lr27 lab=vss}
C {lab_pin.sym} 3320 600 0 1 {name=lr28 lab=vss}
C {lab_pin.sym} 3420 600 0 1 {name=lr29 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=lr30 lab=vss}
C {lab_pin.sym} 3620 600 0 1 {name=lr31 lab=vss}
N 3020 630 3620 630 {lab=vss}
C {lab_pin.sym} 3020 630 0 0 {name=lr32 lab=vss}
N 3020 570 3620 570 {lab=pd_i}
N 3620 570 3820 570 {lab=pd_i}
N 3720 530 3720 570 {lab=pd_i}
C {sg13g2_pr/rppd.sym} 3720 500 2 0 {name=Rpd w=4e-6 l=1.425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {s8 rppd, turned so its P end is on the inner node as in the driver} 3740 460 0 0 0.15 0.15 {}
N 3720 470 3720 430 {lab=zq_pd}
C {lab_pin.sym} 3720 430 0 0 {name=lr33 lab=zq_pd}
N 3820 570 3820 630 {lab=pd_i}
C {capa.sym} 3820 660 0 0 {name=Cpdi m=1 value=10f}
T {wire-load estimate} 3840 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 690 0 1 {name=lr34 lab=vss}

T {step select, static, so minimum size: both copies are on in the shunt step} -40 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPshinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=lx1 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=lx2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MNshinv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=lx3 lab=vss}
C {lab_pin.sym} 20 1640 0 1 {name=lx4 lab=vss}
N -20 1540 -20 1640 {lab=rep_shunt}
N -60 1590 -20 1590 {lab=rep_shunt}
C {lab_pin.sym} -60 1590 0 0 {name=lx5 lab=rep_shunt}
N 20 1570 20 1610 {lab=shuntb}
N 20 1590 80 1590 {lab=shuntb}
C {lab_pin.sym} 80 1590 0 1 {name=lx6 lab=shuntb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1540 0 0 {name=MPpusela l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1540 0 0 {name=MPpuselb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 1510 420 1510 {lab=vdd}
C {lab_pin.sym} 320 1510 0 0 {name=lx7 lab=vdd}
C {lab_pin.sym} 320 1540 0 1 {name=lx8 lab=vdd}
C {lab_pin.sym} 420 1540 0 1 {name=lx9 lab=vdd}
N 320 1570 420 1570 {lab=pu_sel}
N 320 1570 320 1610 {lab=pu_sel}
N 420 1570 480 1570 {lab=pu_sel}
C {lab_pin.sym} 480 1570 0 1 {name=lx10 lab=pu_sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1640 0 0 {name=MNpusela l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1720 0 0 {name=MNpuselb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1640 0 1 {name=lx11 lab=vss}
C {lab_pin.sym} 320 1720 0 1 {name=lx12 lab=vss}
N 320 1670 320 1690 {lab=pusel_s}
C {lab_pin.sym} 320 1750 0 1 {name=lx13 lab=vss}
N 280 1540 280 1640 {lab=rep_step}
N 240 1590 280 1590 {lab=rep_step}
C {lab_pin.sym} 240 1590 0 0 {name=lx14 lab=rep_step}
C {lab_pin.sym} 380 1540 0 0 {name=lx15 lab=shuntb}
C {lab_pin.sym} 280 1720 0 0 {name=lx16 lab=shuntb}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1540 0 0 {name=MPpdsela l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1540 0 0 {name=MPpdselb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1510 820 1510 {lab=vdd}
C {lab_pin.sym} 720 1510 0 0 {name=lx17 lab=vdd}
C {lab_pin.sym} 720 1540 0 1 {name=lx18 lab=vdd}
C {lab_pin.sym} 820 1540 0 1 {name=lx19 lab=vdd}
N 720 1570 820 1570 {lab=pd_sel}
N 720 1570 720 1610 {lab=pd_sel}
N 820 1570 880 1570 {lab=pd_sel}
C {lab_pin.sym} 880 1570 0 1 {name=lx20 lab=pd_sel}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1640 0 0 {name=MNpdsela l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1720 0 0 {name=MNpdselb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1640 0 1 {name=lx21 lab=vss}
C {lab_pin.sym} 720 1720 0 1 {name=lx22 lab=vss}
N 720 1670 720 1690 {lab=pdsel_s}
C {lab_pin.sym} 720 1750 0 1 {name=lx23 lab=vss}
N 680 1540 680 1640 {lab=stepb}
N 640 1590 680 1590 {lab=stepb}
C {lab_pin.sym} 640 1590 0 0 {name=lx24 lab=stepb}
C {lab_pin.sym} 780 1540 0 0 {name=lx25 lab=shuntb}
C {lab_pin.sym} 680 1720 0 0 {name=lx26 lab=shuntb}

T {shunt gate drive on vdd, vdd and vss on the gates as the pre-driver gives them in mission} 1100 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=MPshena l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1540 0 0 {name=MPshenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 1510 1320 1510 {lab=vdd}
C {lab_pin.sym} 1220 1510 0 0 {name=lx27 lab=vdd}
C {lab_pin.sym} 1220 1540 0 1 {name=lx28 lab=vdd}
C {lab_pin.sym} 1320 1540 0 1 {name=lx29 lab=vdd}
N 1220 1570 1320 1570 {lab=sh_onb_i}
N 1220 1570 1220 1610 {lab=sh_onb_i}
N 1320 1570 1380 1570 {lab=sh_onb_i}
C {lab_pin.sym} 1380 1570 0 1 {name=lx30 lab=sh_onb_i}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1640 0 0 {name=MNshena l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1720 0 0 {name=MNshenb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1640 0 1 {name=lx31 lab=vss}
C {lab_pin.sym} 1220 1720 0 1 {name=lx32 lab=vss}
N 1220 1670 1220 1690 {lab=shen_s}
C {lab_pin.sym} 1220 1750 0 1 {name=lx33 lab=vss}
N 1180 1540 1180 1640 {lab=rep_en}
N 1140 1590 1180 1590 {lab=rep_en}
C {lab_pin.sym} 1140 1590 0 0 {name=lx34 lab=rep_en}
C {lab_pin.sym} 1280 1540 0 0 {name=lx35 lab=rep_shunt}
C {lab_pin.sym} 1180 1720 0 0 {name=lx36 lab=rep_shunt}
T {each inverter charges one 400 fF gate in about 1 ns, static} 1600 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1540 0 0 {name=MPshon l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1510 0 1 {name=lx37 lab=vdd}
C {lab_pin.sym} 1720 1540 0 1 {name=lx38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1640 0 0 {name=MNshon l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 1 {name=lx39 lab=vss}
C {lab_pin.sym} 1720 1640 0 1 {name=lx40 lab=vss}
N 1680 1540 1680 1640 {lab=sh_onb_i}
N 1640 1590 1680 1590 {lab=sh_onb_i}
C {lab_pin.sym} 1640 1590 0 0 {name=lx41 lab=sh_onb_i}
N 1720 1570 1720 1610 {lab=sh_on}
N 1720 1590 1780 1590 {lab=sh_on}
C {lab_pin.sym} 1780 1590 0 1 {name=lx42 lab=sh_on}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1540 0 0 {name=MPshoff l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1510 0 1 {name=lx43 lab=vdd}
C {lab_pin.sym} 2020 1540 0 1 {name=lx44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1640 0 0 {name=MNshoff l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 1 {name=lx45 lab=vss}
C {lab_pin.sym} 2020 1640 0 1 {name=lx46 lab=vss}
N 1980 1540 1980 1640 {lab=sh_on}
N 1940 1590 1980 1590 {lab=sh_on}
C {lab_pin.sym} 1940 1590 0 0 {name=lx47 lab=sh_on}
N 2020 1570 2020 1610 {lab=sh_onb}
N 2020 1590 2080 1590 {lab=sh_onb}
C {lab_pin.sym} 2080 1590 0 1 {name=lx48 lab=sh_onb}

T {shunt copy: the s8 transmission gate of tx_outstage between the two pins, with the s8 series and shunt rppd} 2960 820 0 0 0.3 0.3 {}
T {split in two equal halves, so that with both copies calibrated the gate sits at vdd/2 as it does on vmid} 2960 860 0 0 0.3 0.3 {}
N 3720 930 3720 960 {lab=zq_pu}
C {lab_pin.sym} 3720 930 0 0 {name=lx49 lab=zq_pu}
C {sg13g2_pr/rppd.sym} 3720 990 2 0 {name=Rsha w=4e-6 l=1.0754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half of Rp8 and Rp8h, same width and same two contacts, 87 ohm} 3740 970 0 0 0.15 0.15 {}
N 3720 1020 3720 1060 {lab=sh_a}
N 3420 1060 3920 1060 {lab=sh_a}
N 3420 1060 3420 1090 {lab=sh_a}
N 3620 1060 3620 1090 {lab=sh_a}
C {capa.sym} 3920 1090 0 0 {name=Csha m=1 value=10f}
T {wire-load estimate} 3940 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 1120 0 1 {name=lx50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1120 0 0 {name=Msn l=0.13u w=250u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as Mp8sn, gate on vdd} 3640 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1120 0 0 {name=Msp l=0.13u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as Mp8sp, body on vddtx, gate on vss} 3200 1190 0 0 0.15 0.15 {}
C {lab_pin.sym} 3580 1120 0 0 {name=lx51 lab=sh_on}
C {lab_pin.sym} 3620 1120 0 1 {name=lx52 lab=vss}
C {lab_pin.sym} 3380 1120 0 0 {name=lx53 lab=sh_onb}
C {lab_pin.sym} 3420 1120 0 1 {name=lx54 lab=vddtx}
N 3420 1150 3420 1180 {lab=sh_b}
N 3620 1150 3620 1180 {lab=sh_b}
N 3420 1180 3920 1180 {lab=sh_b}
N 3720 1180 3720 1220 {lab=sh_b}
C {capa.sym} 3920 1210 0 0 {name=Cshb m=1 value=10f}
T {wire-load estimate} 3940 1200 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 1240 0 1 {name=lx55 lab=vss}
C {sg13g2_pr/rppd.sym} 3720 1250 0 0 {name=Rshb w=4e-6 l=1.0754e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {other half} 3740 1240 0 0 0.15 0.15 {}
N 3720 1280 3720 1320 {lab=zq_pd}
C {lab_pin.sym} 3720 1320 0 0 {name=lx56 lab=zq_pd}
C {lab_pin.sym} 3520 1060 0 1 {name=lx900 lab=sh_a}
C {lab_pin.sym} 3520 1180 0 1 {name=lx901 lab=sh_b}
