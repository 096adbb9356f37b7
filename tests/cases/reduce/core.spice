* core, extracted by Magic
.subckt core vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=12u as=5p ps=20u w=10u l=1u pre_layout=0
X2 a vdd b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X4 a b cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
Cw1 b a 0.5f
Cw2 a a 1e-15
Cw3 g vss 2e-16
.ends core
