* next LO buffer: 10 fF wire, 100 fF AC coupling, self-biased inverter on its own supply
.subckt lo_load in vdd_load vss
cwire in vss 10f
ccouple in g 100f
rfb g y 50k
xmn y g vss vss sg13_lv_nmos w=2u l=0.13u
xmp y g vdd_load vdd_load sg13_lv_pmos w=4u l=0.13u
.ends lo_load
