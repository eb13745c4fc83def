* base.spice with the lower keeper device moved from hold to mid
.subckt cell a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
XM1 mid a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3 y mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM7 y mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM4 y mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM5 mid y hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM6 mid a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM8 l1 l2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM9 l2 l1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM10 l1 l2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM11 l2 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR1 y pad vss rppd w=1e-6 l=2e-6 m=1 b=0
Cw_mid mid vss 1f m=1
Cw_pad pad vss 2f m=1
.ends
