* three fingers in alternating orientation, one shared-drain neighbour and a varactor pair
.subckt cell a b c g g2 v gv vss
X1 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.76p ps=2.38u w=2u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0 pd=0 as=0.76p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0 pd=0 as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 b g2 c vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 v gv v vss sg13_lv_nmos ad=0.9p pd=5u as=1.8p ps=9u w=4u l=0.5u pre_layout=0
X6 v gv v vss sg13_lv_nmos ad=0.9p pd=5u as=0 ps=0 w=4u l=0.5u pre_layout=0
X7 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
Cw1 g vss
+ 2.5e-15
Rfloat0 net_1 0 1e15
.ends cell
