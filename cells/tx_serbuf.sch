v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three inverters from the last mux to dm or dp, 60 fF at the driver} -100 -200 0 0 0.3 0.3 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {opin.sym} 600 0 0 0 {name=p2 lab=y}
C {iopin.sym} -100 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -100 120 0 0 {name=p4 lab=vss}
N -100 -120 520 -120 {lab=vdd}
N -100 120 520 120 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_pre1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_pre1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -100 0 -20 0 {lab=a}
N -20 -60 -20 60 {lab=a}
N 20 -30 20 30 {lab=pre1}
N 20 -90 20 -120 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -120 {lab=vdd}
N 20 90 20 120 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 120 {lab=vss}
T {first stage, only 8 fF} -40 135 0 0 0.15 0.15 {}
T {on the mux output} -40 150 0 0 0.15 0.15 {}
N 20 0 220 0 {lab=pre1}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=pre1}
C {capa.sym} 120 60 0 0 {name=Cw_pre1 m=1 value=1f}
N 120 0 120 30 {lab=pre1}
N 120 90 120 120 {lab=vss}
T {wire-load estimate} 130 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=MP_pre2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=MN_pre2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -60 220 60 {lab=pre1}
N 260 -30 260 30 {lab=pre2}
N 260 -90 260 -120 {lab=vdd}
N 260 -60 280 -60 {lab=vdd}
N 280 -60 280 -120 {lab=vdd}
N 260 90 260 120 {lab=vss}
N 260 60 280 60 {lab=vss}
N 280 60 280 120 {lab=vss}
T {taper, 2.3 times the first} 200 135 0 0 0.15 0.15 {}
T {stage} 200 150 0 0 0.15 0.15 {}
N 260 0 460 0 {lab=pre2}
C {lab_pin.sym} 420 0 0 0 {name=l2 lab=pre2}
C {capa.sym} 360 60 0 0 {name=Cw_pre2 m=1 value=1f}
N 360 0 360 30 {lab=pre2}
N 360 90 360 120 {lab=vss}
T {wire-load estimate} 370 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MP_drv l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MN_drv l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 -60 460 60 {lab=pre2}
N 500 -30 500 30 {lab=y}
N 500 -90 500 -120 {lab=vdd}
N 500 -60 520 -60 {lab=vdd}
N 520 -60 520 -120 {lab=vdd}
N 500 90 500 120 {lab=vss}
N 500 60 520 60 {lab=vss}
N 520 60 520 120 {lab=vss}
N 500 0 600 0 {lab=y}
T {60 fF at fanout 1.5,} 440 135 0 0 0.15 0.15 {}
T {P twice N for equal edges} 440 150 0 0 0.15 0.15 {}
