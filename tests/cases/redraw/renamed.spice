* base.spice with its internal nets and devices renamed
.subckt cell a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
XMN_in n_in a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP_in n_in a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN_out_a y n_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN_out_b y n_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP_out y n_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMN_keep_top n_in y keep_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_keep_bot keep_mid a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_lx latch_x latch_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN_ly latch_y latch_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP_lx latch_x latch_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP_ly latch_y latch_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR_series y out_int vss rppd w=1e-6 l=2e-6 m=1 b=0
Cw_in n_in vss 1f m=1
Cw_out out_int vss 2f m=1
.ends
