* aw_core, extracted by Magic
.subckt aw_core vdd vss in out
X0 in mid vss rppd l=10u w=1u
X1 mid out vss rhigh l=10u w=0.5u
X2 mid in mid ptail sg13_lv_pmos ad=0p pd=0u as=0p ps=0u w=1u l=0.13u
Cw0 net_0_5_1 vss 2e-15
Cw1 net_1_5_1 vss 4e-15
Cw2 net_0_5_1 net_1_5_1 1e-15
Cw3 in vss 1e-15
.ends aw_core
