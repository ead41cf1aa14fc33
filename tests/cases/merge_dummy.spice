* dummy, extracted by Magic
.subckt dummy D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X1 B B B B sg13_hv_nmos ad=1p pd=6u as=9p ps=40u w=2u l=0.5u pre_layout=0
X2 net_5_0 net_5_0 net_5_0 net_5_0 sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
C0 net_5_0 B 1f
.ends dummy
