* a MOS finger with three nodes
.subckt cell a b g vss
X1 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X2 a g b sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
.ends cell
