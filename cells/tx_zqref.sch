v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3/4 and 1/4 vdd taps for the ZQ comparators} -400 -200 0 0 0.3 0.3 {}
C {opin.sym} -400 0 0 0 {name=p1 lab=tap_hi}
C {opin.sym} -400 40 0 0 {name=p2 lab=tap_lo}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {four equal rhigh units, 40 kohm, 30 uA from vdd} 60 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=vdd}
N 0 -60 0 -30 {lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rtop w=2e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10 kohm, 29 um2 for matching} 60 -10 0 0 0.15 0.15 {}
N 0 30 0 70 {lab=tap_hi}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=Rhi w=2e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 90 0 0 0.15 0.15 {}
N 0 130 0 170 {lab=mid}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=Rlo w=2e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 190 0 0 0.15 0.15 {}
N 0 230 0 270 {lab=tap_lo}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=Rbot w=2e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {same unit, same orientation} 60 290 0 0 0.15 0.15 {}
N 0 330 0 360 {lab=vss}
C {lab_pin.sym} 0 360 0 0 {name=l2 lab=vss}
N 0 50 300 50 {lab=tap_hi}
N 300 50 300 70 {lab=tap_hi}
C {lab_pin.sym} 400 50 0 1 {name=l3 lab=tap_hi}
N 300 50 400 50 {lab=tap_hi}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Chi model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, kickback settles in 15 ns} 330 120 0 0 0.15 0.15 {}
N 300 130 300 160 {lab=vss}
C {lab_pin.sym} 300 160 0 0 {name=l4 lab=vss}
N 0 250 300 250 {lab=tap_lo}
N 300 250 300 270 {lab=tap_lo}
N 300 250 400 250 {lab=tap_lo}
C {lab_pin.sym} 400 250 0 1 {name=l5 lab=tap_lo}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Clo model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {2 pF, same as tap_hi} 330 320 0 0 0.15 0.15 {}
N 300 330 300 360 {lab=vss}
C {lab_pin.sym} 300 360 0 0 {name=l6 lab=vss}
