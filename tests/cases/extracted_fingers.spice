* pair, typed in the form that Magic's extraction takes
.subckt pair D1 D2 G S B VIN
X0 D1 G S B sg13_hv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=2.1u l=1u pre_layout=0
X1 S G D1 B sg13_hv_nmos ad=0.4p pd=2.5u as=0.4p ps=2.5u w=2.1u l=1u pre_layout=0
X2 S G D1 B sg13_hv_nmos ad=0.7p pd=4.9u as=0.4p ps=2.5u w=2.1u
+ l=1u pre_layout=0
X3 D1 G S B sg13_hv_nmos ad=0.4p pd=2.5u as=0.7p ps=4.9u w=2.1u l=1u pre_layout=0
X4 D2 G S B sg13_hv_nmos ad=0.7p pd=4.9u as=0.7p ps=4.9u w=2.1u l=1u pre_layout=0
X5 D2 D2 VIN VIN sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.1u l=0.4u pre_layout=0
X6 VIN D2 D2 VIN sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.1u l=0.4u pre_layout=0
X7 D2 D2 VIN VIN sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2.1u l=2u pre_layout=0
X8 D1 VIN XBUF_RG_END VIN rhigh w=0.5u l=10u
C0 B D1 3.3e-16
Cw1 B G 1.86f
Cw2 D2 G 4e-16
.ends pair
