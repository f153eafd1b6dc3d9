* four fingers of one transistor, drain and source alternating, and a second device
.subckt pairtest D G S B OUT
X0 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.2p pd=1.4u as=0.35p ps=2.7u w=1u l=0.2u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.35p pd=2.7u as=0.2p ps=1.4u w=1u l=0.2u pre_layout=0
X4 OUT G S B sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.5u pre_layout=0
X5 OUT S B rppd w=1u l=3u
Cw0 B D 1.1e-16
Cw1 B G 4.4e-16
Cw2 D S 3.9e-16
.ends pairtest
