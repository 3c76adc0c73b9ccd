* pair, extracted by Magic
.subckt pair D1 D2 G S B
X0 D1 G S B sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.3u pre_layout=0
X1 S G D1 B sg13_lv_nmos ad=0.1p pd=0.5u as=0.4p ps=2u w=2u l=0.3u pre_layout=0
X2 D2 G S B sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.3u pre_layout=0
X3 D1 G S B sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X4 D1 G S B cap_cmim w=2u l=2u
Cw0 D1 G 1.5e-16
.ends pair
