* a finger without its width
.subckt pairtest D G S B
X0 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u l=0.2u pre_layout=0
.ends pairtest
