* three fingers of one device (the middle one drawn the other way), one of another width, caps
.subckt cut a g b vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.4p pd=4u as=0.6p ps=6u w=1u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X4 a b g vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X5 a vss sub rppd w=1u l=25u
Cw0 a g 2.5e-15
Cw1 b vss 1e-15
.ends cut
