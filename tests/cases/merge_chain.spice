* chain, extracted by Magic
.subckt chain A B SUB
X0 A net_1_0 SUB rppd l=10u w=1u b=0
X1 net_1_0 net_2_0 SUB rppd l=10u w=1u b=0
X2 net_2_0 B SUB rppd l=5u w=1u b=0
C0 net_1_0 SUB 4f
C1 net_2_0 SUB 2f
C2 net_1_0 A 1f
C3 A B 3f
.ends chain
