* reference squaring buffer
.subckt ref_buf in out vdd vss

* input inverter, kept small for the 15 fF input limit
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ; about 7 fF of gate with the PMOS
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for a centred trip point

* output inverter, drives the pfd clock input and its wire
xmn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ; 50 ps edges into about 15 fF
xmp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ; matches the NMOS edge rate

* wire loads, 2 fF + 0.15 fF/um
cw_mid mid vss 3.4f
.ends ref_buf
