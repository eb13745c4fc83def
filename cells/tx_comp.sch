v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ZQ comparators: NMOS StrongARM for the 3/4 vddtx step, PMOS StrongARM for the 1/4 vdd step} -1200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=zq_pu}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=tap_hi}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=zq_pd}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=tap_lo}
C {ipin.sym} -1200 160 0 0 {name=p5 lab=comp_clk}
C {ipin.sym} -1200 200 0 0 {name=p6 lab=comp_swap}
C {ipin.sym} -1200 240 0 0 {name=p7 lab=rep_step}
C {opin.sym} -1000 280 0 0 {name=p8 lab=comp_out}
C {iopin.sym} -1000 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1000 360 0 0 {name=p10 lab=vss}

T {input swap of the 3/4 vddtx comparator} -40 -160 0 0 0.3 0.3 {}
T {transmission gates into gates only, so minimum size} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNsw1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 1 {name=MPsw1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 80 -30 {lab=zq_pu}
N 20 30 80 30 {lab=inp_hi}
N 50 -30 50 -60 {lab=zq_pu}
N 50 30 50 60 {lab=inp_hi}
C {lab_pin.sym} 50 -60 0 0 {name=lw1 lab=zq_pu}
C {lab_pin.sym} 50 60 0 0 {name=lw2 lab=inp_hi}
C {lab_pin.sym} 20 0 0 1 {name=lw3 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=lw4 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lw5 lab=swapb}
C {lab_pin.sym} 120 0 0 1 {name=lw6 lab=comp_swap}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNsw2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=MPsw2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 380 -30 {lab=tap_hi}
N 320 30 380 30 {lab=inn_hi}
N 350 -30 350 -60 {lab=tap_hi}
N 350 30 350 60 {lab=inn_hi}
C {lab_pin.sym} 350 -60 0 0 {name=lw7 lab=tap_hi}
C {lab_pin.sym} 350 60 0 0 {name=lw8 lab=inn_hi}
C {lab_pin.sym} 320 0 0 1 {name=lw9 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=lw10 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=lw11 lab=swapb}
C {lab_pin.sym} 420 0 0 1 {name=lw12 lab=comp_swap}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNsw3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 1 {name=MPsw3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 680 -30 {lab=zq_pu}
N 620 30 680 30 {lab=inn_hi}
N 650 -30 650 -60 {lab=zq_pu}
N 650 30 650 60 {lab=inn_hi}
C {lab_pin.sym} 650 -60 0 0 {name=lw13 lab=zq_pu}
C {lab_pin.sym} 650 60 0 0 {name=lw14 lab=inn_hi}
C {lab_pin.sym} 620 0 0 1 {name=lw15 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=lw16 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lw17 lab=comp_swap}
C {lab_pin.sym} 720 0 0 1 {name=lw18 lab=swapb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNsw4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 1 {name=MPsw4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -30 980 -30 {lab=tap_hi}
N 920 30 980 30 {lab=inp_hi}
N 950 -30 950 -60 {lab=tap_hi}
N 950 30 950 60 {lab=inp_hi}
C {lab_pin.sym} 950 -60 0 0 {name=lw19 lab=tap_hi}
C {lab_pin.sym} 950 60 0 0 {name=lw20 lab=inp_hi}
C {lab_pin.sym} 920 0 0 1 {name=lw21 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=lw22 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=lw23 lab=comp_swap}
C {lab_pin.sym} 1020 0 0 1 {name=lw24 lab=swapb}

T {input swap of the 1/4 vdd comparator} -40 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNsw5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 1 {name=MPsw5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 370 80 370 {lab=zq_pd}
N 20 430 80 430 {lab=inp_lo}
N 50 370 50 340 {lab=zq_pd}
N 50 430 50 460 {lab=inp_lo}
C {lab_pin.sym} 50 340 0 0 {name=lw25 lab=zq_pd}
C {lab_pin.sym} 50 460 0 0 {name=lw26 lab=inp_lo}
C {lab_pin.sym} 20 400 0 1 {name=lw27 lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=lw28 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lw29 lab=swapb}
C {lab_pin.sym} 120 400 0 1 {name=lw30 lab=comp_swap}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MNsw6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 1 {name=MPsw6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 370 380 370 {lab=tap_lo}
N 320 430 380 430 {lab=inn_lo}
N 350 370 350 340 {lab=tap_lo}
N 350 430 350 460 {lab=inn_lo}
C {lab_pin.sym} 350 340 0 0 {name=lw31 lab=tap_lo}
C {lab_pin.sym} 350 460 0 0 {name=lw32 lab=inn_lo}
C {lab_pin.sym} 320 400 0 1 {name=lw33 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=lw34 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=lw35 lab=swapb}
C {lab_pin.sym} 420 400 0 1 {name=lw36 lab=comp_swap}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNsw7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 1 {name=MPsw7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 370 680 370 {lab=zq_pd}
N 620 430 680 430 {lab=inn_lo}
N 650 370 650 340 {lab=zq_pd}
N 650 430 650 460 {lab=inn_lo}
C {lab_pin.sym} 650 340 0 0 {name=lw37 lab=zq_pd}
C {lab_pin.sym} 650 460 0 0 {name=lw38 lab=inn_lo}
C {lab_pin.sym} 620 400 0 1 {name=lw39 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=lw40 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=lw41 lab=comp_swap}
C {lab_pin.sym} 720 400 0 1 {name=lw42 lab=swapb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MNsw8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 1 {name=MPsw8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 370 980 370 {lab=tap_lo}
N 920 430 980 430 {lab=inp_lo}
N 950 370 950 340 {lab=tap_lo}
N 950 430 950 460 {lab=inp_lo}
C {lab_pin.sym} 950 340 0 0 {name=lw43 lab=tap_lo}
C {lab_pin.sym} 950 460 0 0 {name=lw44 lab=inp_lo}
C {lab_pin.sym} 920 400 0 1 {name=lw45 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=lw46 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=lw47 lab=comp_swap}
C {lab_pin.sym} 1020 400 0 1 {name=lw48 lab=swapb}

T {swap, clock and step inverters} -40 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPswap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=li1 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=li2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNswap l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=li3 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=li4 lab=vss}
N -20 700 -20 800 {lab=comp_swap}
N -60 750 -20 750 {lab=comp_swap}
C {lab_pin.sym} -60 750 0 0 {name=li5 lab=comp_swap}
N 20 730 20 770 {lab=swapb}
N 20 750 80 750 {lab=swapb}
C {lab_pin.sym} 80 750 0 1 {name=li6 lab=swapb}
T {eight switch gates} -40 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPclk l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=li7 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=li8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MNclk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=li9 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=li10 lab=vss}
N 280 700 280 800 {lab=comp_clk}
N 240 750 280 750 {lab=comp_clk}
C {lab_pin.sym} 240 750 0 0 {name=li11 lab=comp_clk}
N 320 730 320 770 {lab=clkb}
N 320 750 380 750 {lab=clkb}
C {lab_pin.sym} 380 750 0 1 {name=li12 lab=clkb}
T {PMOS tail and four resets} 260 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MPstep l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=li13 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=li14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNstep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=li15 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=li16 lab=vss}
N 580 700 580 800 {lab=rep_step}
N 540 750 580 750 {lab=rep_step}
C {lab_pin.sym} 540 750 0 0 {name=li17 lab=rep_step}
N 620 730 620 770 {lab=stepb}
N 620 750 680 750 {lab=stepb}
C {lab_pin.sym} 680 750 0 1 {name=li18 lab=stepb}

T {hold caps on the comparator inputs, equal on both sides so the kickback in the} -40 1000 0 0 0.2 0.2 {}
T {decision window is common mode whatever drives the pins} -40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=Cinp_hi model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 1150 0 0 {name=Cinn_hi model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1150 0 0 {name=Cinp_lo model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 1150 0 0 {name=Cinn_lo model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {400 fF, about ten times the input gate} 640 1160 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1120 0 0 {name=lc1 lab=inp_hi}
C {lab_pin.sym} 200 1120 0 0 {name=lc2 lab=inn_hi}
C {lab_pin.sym} 400 1120 0 0 {name=lc3 lab=inp_lo}
C {lab_pin.sym} 600 1120 0 0 {name=lc4 lab=inn_lo}
N 0 1180 600 1180 {lab=vss}
C {lab_pin.sym} 0 1180 0 0 {name=lc5 lab=vss}

T {NMOS StrongARM, inputs near 3/4 vddtx} 1480 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=Mhro1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mhcp1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 200 0 1 {name=Mhcp2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 200 0 1 {name=Mhro2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1400 230 0 0 0.15 0.15 {}
T {regeneration, 4 um2 as the input pair} 1640 140 0 0 0.15 0.15 {}
N 1520 170 1920 170 {lab=vdd}
C {lab_pin.sym} 1720 170 0 0 {name=lh1 lab=vdd}
C {lab_pin.sym} 1520 200 0 1 {name=lh2 lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=lh3 lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=lh4 lab=vdd}
C {lab_pin.sym} 1920 200 0 0 {name=lh5 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=lh6 lab=comp_clk}
C {lab_pin.sym} 1960 200 0 1 {name=lh7 lab=comp_clk}
C {lab_pin.sym} 1580 200 0 0 {name=lh8 lab=outp_hi}
C {lab_pin.sym} 1860 200 0 1 {name=lh9 lab=outn_hi}
N 1620 230 1620 270 {lab=outn_hi}
N 1820 230 1820 270 {lab=outp_hi}
N 1520 230 1520 250 {lab=outn_hi}
N 1520 250 1620 250 {lab=outn_hi}
N 1920 230 1920 250 {lab=outp_hi}
N 1920 250 1820 250 {lab=outp_hi}
N 1620 250 1660 250 {lab=outn_hi}
N 1820 250 1780 250 {lab=outp_hi}
C {lab_pin.sym} 1660 250 0 1 {name=lh10 lab=outn_hi}
C {lab_pin.sym} 1780 250 0 0 {name=lh11 lab=outp_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mhcn1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 300 0 1 {name=Mhcn2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 300 0 1 {name=lh12 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=lh13 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=lh14 lab=outp_hi}
C {lab_pin.sym} 1860 300 0 1 {name=lh15 lab=outn_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=Mhrx1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 320 0 1 {name=Mhrx2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=lh16 lab=vdd}
C {lab_pin.sym} 1520 320 0 1 {name=lh17 lab=vdd}
C {lab_pin.sym} 1920 290 0 0 {name=lh18 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=lh19 lab=vdd}
C {lab_pin.sym} 1480 320 0 0 {name=lh20 lab=comp_clk}
C {lab_pin.sym} 1960 320 0 1 {name=lh21 lab=comp_clk}
N 1620 330 1620 370 {lab=x1_hi}
N 1820 330 1820 370 {lab=x2_hi}
N 1520 350 1620 350 {lab=x1_hi}
N 1920 350 1820 350 {lab=x2_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mhin1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 400 0 1 {name=Mhin2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 4 um2 each} 1380 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 400 0 1 {name=lh22 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=lh23 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=lh24 lab=inp_hi}
C {lab_pin.sym} 1860 400 0 1 {name=lh25 lab=inn_hi}
N 1620 430 1620 450 {lab=tail_hi}
N 1620 450 1820 450 {lab=tail_hi}
N 1820 430 1820 450 {lab=tail_hi}
N 1720 450 1720 470 {lab=tail_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=Mhtail l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, half the pair width} 1740 520 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 500 0 0 {name=lh26 lab=comp_clk}
C {lab_pin.sym} 1720 500 0 1 {name=lh27 lab=vss}
C {lab_pin.sym} 1720 530 0 1 {name=lh28 lab=vss}

T {PMOS StrongARM, inputs near 1/4 vdd} 1480 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=Mltail l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, half the pair width} 1740 860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 870 0 1 {name=lk1 lab=vdd}
C {lab_pin.sym} 1720 900 0 1 {name=lk2 lab=vdd}
C {lab_pin.sym} 1680 900 0 0 {name=lk3 lab=clkb}
N 1720 930 1720 950 {lab=tail_lo}
N 1620 950 1820 950 {lab=tail_lo}
N 1620 950 1620 970 {lab=tail_lo}
N 1820 950 1820 970 {lab=tail_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Mlin1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1000 0 1 {name=Mlin2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input pair, twice the NMOS width} 1380 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1000 0 1 {name=lk4 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=lk5 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=lk6 lab=inp_lo}
C {lab_pin.sym} 1860 1000 0 1 {name=lk7 lab=inn_lo}
N 1620 1030 1620 1070 {lab=y1_lo}
N 1820 1030 1820 1070 {lab=y2_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1080 0 0 {name=Mlry1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1080 0 1 {name=Mlry2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1080 0 0 {name=lk8 lab=clkb}
C {lab_pin.sym} 1960 1080 0 1 {name=lk9 lab=clkb}
C {lab_pin.sym} 1520 1080 0 1 {name=lk10 lab=vss}
C {lab_pin.sym} 1920 1080 0 0 {name=lk11 lab=vss}
C {lab_pin.sym} 1520 1110 0 1 {name=lk12 lab=vss}
C {lab_pin.sym} 1920 1110 0 0 {name=lk13 lab=vss}
N 1520 1050 1620 1050 {lab=y1_lo}
N 1920 1050 1820 1050 {lab=y2_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=Mlcp1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1100 0 1 {name=Mlcp2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regeneration, long channel as in the NMOS comparator} 1640 1080 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1100 0 1 {name=lk14 lab=vdd}
C {lab_pin.sym} 1820 1100 0 0 {name=lk15 lab=vdd}
C {lab_pin.sym} 1580 1100 0 0 {name=lk16 lab=outp_lo}
C {lab_pin.sym} 1860 1100 0 1 {name=lk17 lab=outn_lo}
N 1620 1130 1620 1170 {lab=outn_lo}
N 1820 1130 1820 1170 {lab=outp_lo}
N 1520 1170 1520 1150 {lab=outn_lo}
N 1520 1150 1620 1150 {lab=outn_lo}
N 1920 1170 1920 1150 {lab=outp_lo}
N 1920 1150 1820 1150 {lab=outp_lo}
N 1620 1150 1660 1150 {lab=outn_lo}
N 1820 1150 1780 1150 {lab=outp_lo}
C {lab_pin.sym} 1660 1150 0 1 {name=lk18 lab=outn_lo}
C {lab_pin.sym} 1780 1150 0 0 {name=lk19 lab=outp_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mlro1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=Mlcn1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1200 0 1 {name=Mlcn2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1200 0 1 {name=Mlro2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset} 1400 1230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1480 1200 0 0 {name=lk20 lab=clkb}
C {lab_pin.sym} 1960 1200 0 1 {name=lk21 lab=clkb}
C {lab_pin.sym} 1580 1200 0 0 {name=lk22 lab=outp_lo}
C {lab_pin.sym} 1860 1200 0 1 {name=lk23 lab=outn_lo}
C {lab_pin.sym} 1520 1200 0 1 {name=lk24 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=lk25 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=lk26 lab=vss}
C {lab_pin.sym} 1920 1200 0 0 {name=lk27 lab=vss}
N 1520 1230 1920 1230 {lab=vss}
C {lab_pin.sym} 1720 1230 0 0 {name=lk28 lab=vss}


T {output inverters, equal loads on both StrongARM outputs whatever the latch holds} 2080 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 0 0 0 {name=MPhdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 1 {name=lo1 lab=vdd}
C {lab_pin.sym} 2170 0 0 1 {name=lo2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 100 0 0 {name=MNhdn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 130 0 1 {name=lo3 lab=vss}
C {lab_pin.sym} 2170 100 0 1 {name=lo4 lab=vss}
N 2130 0 2130 100 {lab=outn_hi}
N 2090 50 2130 50 {lab=outn_hi}
C {lab_pin.sym} 2090 50 0 0 {name=lo5 lab=outn_hi}
N 2170 30 2170 70 {lab=dn_hi}
N 2170 50 2230 50 {lab=dn_hi}
C {lab_pin.sym} 2230 50 0 1 {name=lo6 lab=dn_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 250 0 0 {name=MPhdp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 220 0 1 {name=lo7 lab=vdd}
C {lab_pin.sym} 2170 250 0 1 {name=lo8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 350 0 0 {name=MNhdp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 380 0 1 {name=lo9 lab=vss}
C {lab_pin.sym} 2170 350 0 1 {name=lo10 lab=vss}
N 2130 250 2130 350 {lab=outp_hi}
N 2090 300 2130 300 {lab=outp_hi}
C {lab_pin.sym} 2090 300 0 0 {name=lo11 lab=outp_hi}
N 2170 280 2170 320 {lab=dp_hi}
N 2170 300 2230 300 {lab=dp_hi}
C {lab_pin.sym} 2230 300 0 1 {name=lo12 lab=dp_hi}

T {NOR latch, 1 on comp_clk high while zq_pu is above tap_hi} 2390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 0 0 0 {name=MPhla l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 1 {name=lh29 lab=vdd}
C {lab_pin.sym} 2470 0 0 1 {name=lh30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 80 0 0 {name=MPhlb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 80 0 1 {name=lh31 lab=vdd}
C {lab_pin.sym} 2430 80 0 0 {name=lh32 lab=qb_hi}
N 2470 30 2470 50 {lab=hl_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 180 0 0 {name=MNhla l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 180 0 0 {name=MNhlb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 180 0 1 {name=lh33 lab=vss}
C {lab_pin.sym} 2570 180 0 1 {name=lh34 lab=vss}
C {lab_pin.sym} 2530 180 0 0 {name=lh35 lab=qb_hi}
N 2470 110 2470 150 {lab=q_hi}
N 2470 150 2570 150 {lab=q_hi}
N 2570 150 2630 150 {lab=q_hi}
C {lab_pin.sym} 2630 150 0 1 {name=lh36 lab=q_hi}
N 2470 210 2570 210 {lab=vss}
C {lab_pin.sym} 2470 210 0 0 {name=lh37 lab=vss}
N 2430 0 2390 0 {lab=dp_hi}
N 2390 0 2390 180 {lab=dp_hi}
N 2390 180 2430 180 {lab=dp_hi}
N 2350 90 2390 90 {lab=dp_hi}
C {lab_pin.sym} 2350 90 0 0 {name=lh38 lab=dp_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 300 0 0 {name=MPhlc l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 270 0 1 {name=lh39 lab=vdd}
C {lab_pin.sym} 2470 300 0 1 {name=lh40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 380 0 0 {name=MPhld l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 380 0 1 {name=lh41 lab=vdd}
C {lab_pin.sym} 2430 380 0 0 {name=lh42 lab=q_hi}
N 2470 330 2470 350 {lab=hl_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 480 0 0 {name=MNhlc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 480 0 0 {name=MNhld l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 480 0 1 {name=lh43 lab=vss}
C {lab_pin.sym} 2570 480 0 1 {name=lh44 lab=vss}
C {lab_pin.sym} 2530 480 0 0 {name=lh45 lab=q_hi}
N 2470 410 2470 450 {lab=qb_hi}
N 2470 450 2570 450 {lab=qb_hi}
N 2570 450 2630 450 {lab=qb_hi}
C {lab_pin.sym} 2630 450 0 1 {name=lh46 lab=qb_hi}
N 2470 510 2570 510 {lab=vss}
C {lab_pin.sym} 2470 510 0 0 {name=lh47 lab=vss}
N 2430 300 2390 300 {lab=dn_hi}
N 2390 300 2390 480 {lab=dn_hi}
N 2390 480 2430 480 {lab=dn_hi}
N 2350 390 2390 390 {lab=dn_hi}
C {lab_pin.sym} 2350 390 0 0 {name=lh48 lab=dn_hi}

C {sg13g2_pr/sg13_lv_pmos.sym} 2150 800 0 0 {name=MPldn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 770 0 1 {name=lo13 lab=vdd}
C {lab_pin.sym} 2170 800 0 1 {name=lo14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 900 0 0 {name=MNldn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 930 0 1 {name=lo15 lab=vss}
C {lab_pin.sym} 2170 900 0 1 {name=lo16 lab=vss}
N 2130 800 2130 900 {lab=outn_lo}
N 2090 850 2130 850 {lab=outn_lo}
C {lab_pin.sym} 2090 850 0 0 {name=lo17 lab=outn_lo}
N 2170 830 2170 870 {lab=dn_lo}
N 2170 850 2230 850 {lab=dn_lo}
C {lab_pin.sym} 2230 850 0 1 {name=lo18 lab=dn_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1050 0 0 {name=MPldp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 1020 0 1 {name=lo19 lab=vdd}
C {lab_pin.sym} 2170 1050 0 1 {name=lo20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1150 0 0 {name=MNldp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 1180 0 1 {name=lo21 lab=vss}
C {lab_pin.sym} 2170 1150 0 1 {name=lo22 lab=vss}
N 2130 1050 2130 1150 {lab=outp_lo}
N 2090 1100 2130 1100 {lab=outp_lo}
C {lab_pin.sym} 2090 1100 0 0 {name=lo23 lab=outp_lo}
N 2170 1080 2170 1120 {lab=dp_lo}
N 2170 1100 2230 1100 {lab=dp_lo}
C {lab_pin.sym} 2230 1100 0 1 {name=lo24 lab=dp_lo}

T {NAND latch, 1 on comp_clk high while zq_pd is above tap_lo} 2390 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 800 0 0 {name=MPlla l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 800 0 0 {name=MPllb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2470 770 2570 770 {lab=vdd}
C {lab_pin.sym} 2470 770 0 0 {name=lk29 lab=vdd}
C {lab_pin.sym} 2470 800 0 1 {name=lk30 lab=vdd}
C {lab_pin.sym} 2570 800 0 1 {name=lk31 lab=vdd}
N 2470 830 2570 830 {lab=q_lo}
N 2470 830 2470 870 {lab=q_lo}
N 2570 830 2630 830 {lab=q_lo}
C {lab_pin.sym} 2630 830 0 1 {name=lk32 lab=q_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 900 0 0 {name=MNlla l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 980 0 0 {name=MNllb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 900 0 1 {name=lk33 lab=vss}
C {lab_pin.sym} 2470 980 0 1 {name=lk34 lab=vss}
N 2470 930 2470 950 {lab=ll_s1}
C {lab_pin.sym} 2470 1010 0 1 {name=lk35 lab=vss}
N 2430 800 2430 900 {lab=dp_lo}
N 2390 850 2430 850 {lab=dp_lo}
C {lab_pin.sym} 2390 850 0 0 {name=lk36 lab=dp_lo}
C {lab_pin.sym} 2530 800 0 0 {name=lk37 lab=qb_lo}
C {lab_pin.sym} 2430 980 0 0 {name=lk38 lab=qb_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1100 0 0 {name=MPllc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 1100 0 0 {name=MPlld l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2470 1070 2570 1070 {lab=vdd}
C {lab_pin.sym} 2470 1070 0 0 {name=lk39 lab=vdd}
C {lab_pin.sym} 2470 1100 0 1 {name=lk40 lab=vdd}
C {lab_pin.sym} 2570 1100 0 1 {name=lk41 lab=vdd}
N 2470 1130 2570 1130 {lab=qb_lo}
N 2470 1130 2470 1170 {lab=qb_lo}
N 2570 1130 2630 1130 {lab=qb_lo}
C {lab_pin.sym} 2630 1130 0 1 {name=lk42 lab=qb_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1200 0 0 {name=MNllc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1280 0 0 {name=MNlld l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1200 0 1 {name=lk43 lab=vss}
C {lab_pin.sym} 2470 1280 0 1 {name=lk44 lab=vss}
N 2470 1230 2470 1250 {lab=ll_s2}
C {lab_pin.sym} 2470 1310 0 1 {name=lk45 lab=vss}
N 2430 1100 2430 1200 {lab=dn_lo}
N 2390 1150 2430 1150 {lab=dn_lo}
C {lab_pin.sym} 2390 1150 0 0 {name=lk46 lab=dn_lo}
C {lab_pin.sym} 2530 1100 0 0 {name=lk47 lab=q_lo}
C {lab_pin.sym} 2430 1280 0 0 {name=lk48 lab=q_lo}

T {output select, the 3/4 vddtx decision on the pull-up step} 2840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MPma l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPmb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -30 3020 -30 {lab=vdd}
C {lab_pin.sym} 2920 -30 0 0 {name=lm1 lab=vdd}
C {lab_pin.sym} 2920 0 0 1 {name=lm2 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=lm3 lab=vdd}
N 2920 30 3020 30 {lab=sel_hib}
N 2920 30 2920 70 {lab=sel_hib}
N 3020 30 3080 30 {lab=sel_hib}
C {lab_pin.sym} 3080 30 0 1 {name=lm4 lab=sel_hib}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MNma l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 180 0 0 {name=MNmb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 100 0 1 {name=lm5 lab=vss}
C {lab_pin.sym} 2920 180 0 1 {name=lm6 lab=vss}
N 2920 130 2920 150 {lab=m_s1}
C {lab_pin.sym} 2920 210 0 1 {name=lm7 lab=vss}
N 2880 0 2880 100 {lab=q_hi}
N 2840 50 2880 50 {lab=q_hi}
C {lab_pin.sym} 2840 50 0 0 {name=lm8 lab=q_hi}
C {lab_pin.sym} 2980 0 0 0 {name=lm9 lab=stepb}
C {lab_pin.sym} 2880 180 0 0 {name=lm10 lab=stepb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 300 0 0 {name=MPmc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MPmd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 270 3020 270 {lab=vdd}
C {lab_pin.sym} 2920 270 0 0 {name=lm11 lab=vdd}
C {lab_pin.sym} 2920 300 0 1 {name=lm12 lab=vdd}
C {lab_pin.sym} 3020 300 0 1 {name=lm13 lab=vdd}
N 2920 330 3020 330 {lab=sel_lob}
N 2920 330 2920 370 {lab=sel_lob}
N 3020 330 3080 330 {lab=sel_lob}
C {lab_pin.sym} 3080 330 0 1 {name=lm14 lab=sel_lob}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 400 0 0 {name=MNmc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=MNmd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 400 0 1 {name=lm15 lab=vss}
C {lab_pin.sym} 2920 480 0 1 {name=lm16 lab=vss}
N 2920 430 2920 450 {lab=m_s2}
C {lab_pin.sym} 2920 510 0 1 {name=lm17 lab=vss}
N 2880 300 2880 400 {lab=q_lo}
N 2840 350 2880 350 {lab=q_lo}
C {lab_pin.sym} 2840 350 0 0 {name=lm18 lab=q_lo}
C {lab_pin.sym} 2980 300 0 0 {name=lm19 lab=rep_step}
C {lab_pin.sym} 2880 480 0 0 {name=lm20 lab=rep_step}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 600 0 0 {name=MPme l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MPmf l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the route to the zqcal synchroniser} 3100 560 0 0 0.15 0.15 {}
N 2920 570 3020 570 {lab=vdd}
C {lab_pin.sym} 2920 570 0 0 {name=lm21 lab=vdd}
C {lab_pin.sym} 2920 600 0 1 {name=lm22 lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=lm23 lab=vdd}
N 2920 630 3020 630 {lab=comp_out}
N 2920 630 2920 670 {lab=comp_out}
N 3020 630 3080 630 {lab=comp_out}
C {lab_pin.sym} 3080 630 0 1 {name=lm24 lab=comp_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 700 0 0 {name=MNme l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 780 0 0 {name=MNmf l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 700 0 1 {name=lm25 lab=vss}
C {lab_pin.sym} 2920 780 0 1 {name=lm26 lab=vss}
N 2920 730 2920 750 {lab=m_s3}
C {lab_pin.sym} 2920 810 0 1 {name=lm27 lab=vss}
N 2880 600 2880 700 {lab=sel_hib}
N 2840 650 2880 650 {lab=sel_hib}
C {lab_pin.sym} 2840 650 0 0 {name=lm28 lab=sel_hib}
C {lab_pin.sym} 2980 600 0 0 {name=lm29 lab=sel_lob}
C {lab_pin.sym} 2880 780 0 0 {name=lm30 lab=sel_lob}
C {capa.sym} 3180 700 0 0 {name=Cout m=1 value=20f}
T {wire-load estimate} 3200 680 0 0 0.15 0.15 {}
N 3080 630 3180 630 {lab=comp_out}
N 3180 630 3180 670 {lab=comp_out}
C {lab_pin.sym} 3180 730 0 1 {name=lm31 lab=vss}
