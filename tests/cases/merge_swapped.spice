* swapped, extracted by Magic
.subckt swapped D G S B
X0 D G S B sg13_hv_pmos ad=1p pd=6u as=2p ps=8u w=3u l=0.5u pre_layout=0
X1 S G D B sg13_hv_pmos ad=3p pd=10u as=4p ps=12u w=3u l=0.5u pre_layout=0
.ends swapped
