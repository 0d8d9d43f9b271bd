* vco: the drawn core and its control side
.subckt vco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd vss

xcore out_p out_n tail gp_p gp_n vg_p vg_n vvar b0p b0n b1p b1n band0_on band1_on
+ kc_p kc_n ib_tail en en_b vdd vss vco_core
xctrl vctrl band1 band0 ib_tail ib_var hold en en_b gp_p gp_n vg_p vg_n vvar
+ b0p b0n b1p b1n band0_on band1_on kc_p kc_n vdd vss vco_ctrl

* no wire-load estimate here, the core's wiring comes from its extraction
.ends vco
