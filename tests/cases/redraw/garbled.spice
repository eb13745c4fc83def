* base.spice cut off inside its subcircuit
.subckt cell a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
XM1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3 y mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM7 y mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 y mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
