v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {one inverter more for the segments that turn on late} -600 -240 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=pu}
C {ipin.sym} -600 40 0 0 {name=p2 lab=pub}
C {ipin.sym} -600 80 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 120 0 0 {name=p4 lab=pdb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=sh}
C {ipin.sym} -600 200 0 0 {name=p6 lab=shb}
C {opin.sym} -500 240 0 0 {name=p7 lab=pu_late}
C {opin.sym} -500 280 0 0 {name=p8 lab=pub_late}
C {opin.sym} -500 320 0 0 {name=p9 lab=pd_late}
C {opin.sym} -500 360 0 0 {name=p10 lab=pdb_late}
C {opin.sym} -500 400 0 0 {name=p11 lab=sh_late}
C {opin.sym} -500 440 0 0 {name=p12 lab=shb_late}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 520 0 0 {name=p14 lab=vss}
T {each output is the complement of the other phase, and drives the pre-driver and its route. The data inverters are 0.55/0.3 um (pu, pd) and 0.7/0.35 um (pub, pdb), a fifth narrower than at fanout 6, because the faster turn-on stages of the pre-drivers shortened the pad edge to 55 ps at tt and the longer stagger brings it back. The shunt inverters keep their size} -20 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpu_late_p l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mpu_late_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 30 20 70 {lab=pu_late}
N -20 0 -20 100 {lab=pub}
C {lab_pin.sym} -20 50 0 0 {name=l1 lab=pub}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=pu_late}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mpub_late_p l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=Mpub_late_n l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 30 320 70 {lab=pub_late}
N 280 0 280 100 {lab=pu}
C {lab_pin.sym} 280 50 0 0 {name=l7 lab=pu}
C {lab_pin.sym} 320 50 0 1 {name=l8 lab=pub_late}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mpd_late_p l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mpd_late_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 330 20 370 {lab=pd_late}
N -20 300 -20 400 {lab=pdb}
C {lab_pin.sym} -20 350 0 0 {name=l13 lab=pdb}
C {lab_pin.sym} 20 350 0 1 {name=l14 lab=pd_late}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mpdb_late_p l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mpdb_late_n l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 330 320 370 {lab=pdb_late}
N 280 300 280 400 {lab=pd}
C {lab_pin.sym} 280 350 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 320 350 0 1 {name=l20 lab=pdb_late}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Msh_late_p l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Msh_late_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 630 20 670 {lab=sh_late}
N -20 600 -20 700 {lab=shb}
C {lab_pin.sym} -20 650 0 0 {name=l25 lab=shb}
C {lab_pin.sym} 20 650 0 1 {name=l26 lab=sh_late}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mshb_late_p l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=Mshb_late_n l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 630 320 670 {lab=shb_late}
N 280 600 280 700 {lab=sh}
C {lab_pin.sym} 280 650 0 0 {name=l31 lab=sh}
C {lab_pin.sym} 320 650 0 1 {name=l32 lab=shb_late}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 320 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l36 lab=vss}
