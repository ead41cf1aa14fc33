* kept, extracted by Magic
.subckt kept A B M SUB
X0 A M SUB rppd l=10u w=1u b=0
X1 M net_1_0 SUB rppd l=10u w=1u b=0
X2 net_1_0 x1_tap SUB rppd l=10u w=1u b=0
X3 x1_tap net_2_0 SUB rppd l=10u w=1u b=0
X4 net_2_0 net_3_0 SUB rppd l=10u w=1u b=0
X5 net_3_0 B SUB rppd l=10u w=1u b=0
X6 net_3_0 A SUB SUB sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X7 B net_4_0 SUB rhigh l=10u w=2u b=0
X8 net_4_0 A SUB rppd l=10u w=1u b=0
X9 A net_6_0 SUB rppd l=10u w=1u b=1
X10 net_6_0 B SUB rppd l=10u w=1u b=1
C0 net_1_0 SUB 1f
.ends kept
