* fingers, extracted by Magic
.subckt fingers D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=6u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 D G S B sg13_hv_nmos ad=1.5p pd=7u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 D G S B sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=2u l=1u pre_layout=0
C0 D B 1f
.ends fingers
