* cut off before .ends
.subckt pairtest D G S B
X0 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
