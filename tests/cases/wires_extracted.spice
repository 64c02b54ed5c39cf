* blk, extracted by Magic
.subckt blk in out vg vdd vss
X0 out vg mid vss sg13_lv_nmos ad=0.1p as=0.1p pd=1u ps=1u w=1u l=0.13u pre_layout=0
X1 vdd out vss rppd l=2u w=1u b=0
Cw0 mid vg 1.5e-15
Cw1 vg mid 0.5f
Cw2 out vss 2e-15
Cw3 vss vg 3.25e-15
Cw4 net_1_2_3_4 out 0.7e-15
Cw5 in out 1e-17
Cw6 in vg
+ 4e-16
Rfloat0 net_1_2_3_4 0 1e15
.ends blk
