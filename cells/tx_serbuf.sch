v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 40 0 0 {name=p2 lab=y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {inverting driver of dm or dp, for 60 fF} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_pre1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pre1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {8 fF on the mux output, FO2} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP_pre1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=pre1}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {8 fF on the mux output, FO2} 380 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN_pre2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=pre2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=pre1}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {taper, FO2} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP_pre2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=pre2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=pre1}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {taper, FO2} 1220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN_drv l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=y}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=pre2}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vss}
T {drives 60 fF, FO1.5} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP_drv l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 lab=y}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=pre2}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {drives 60 fF, FO1.5} 2060 50 0 0 0.15 0.15 {}
C {capa.sym} 0 200 0 0 {name=Cw_pre1 m=1 value=1f}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=pre1}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=vss}
T {wire-load estimate} -40 250 0 0 0.15 0.15 {}
C {capa.sym} 420 200 0 0 {name=Cw_pre2 m=1 value=1f}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=pre2}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=vss}
T {wire-load estimate} 380 250 0 0 0.15 0.15 {}
