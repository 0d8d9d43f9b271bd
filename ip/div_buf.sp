* AC-coupled self-biased tank buffer, squares one tank node for div2
.subckt div_buf in out en vdd vss

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ; en is static, so minimum size
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for a balanced edge

* supply switch
* Both inverters sit on the switched supply so that their trip points track. With only
* the first one switched, the clock's high phase stretched to 58% at slow.
xsw vsw en_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; 30 mV mean drop at slow
xylo y en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds y low with the supply off
xolo out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds out low with the supply off

* coupling and self-bias
* With en low g sits at vss, and after en the feedback resistor must lift it to the trip
* point before the first stage toggles. 15 kohm of rppd does that in about 2 ns at slow,
* where 30 kohm of rhigh took 4 ns.
xcin in g cap_cmim w=8.16u l=8.16u ; 100 fF, several times the inverter input
xrfb y g vss rppd w=0.5u l=28.8u ; 15 kohm, g settles in about 2 ns

* first inverter
xn1 y g vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; gain at 2.6 GHz with 0.3 V in at slow
xp1 y g vsw vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; twice the NMOS puts the trip point near mid-supply

* second inverter
xn2 out y vss vss sg13_lv_nmos w=3u l=0.13u ; light load on y, still sharp edges into div2
xp2 out y vsw vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; same ratio as the first stage

* wire loads
cw_en_b en_b vss {2f+0.15f*(1.5u+16u+1u)/1u}
cw_g g vss {2f+0.15f*15u/1u}
cw_vsw vsw vss {2f+0.15f*(16u+10u+6u)/1u}
cw_y y vss {2f+0.15f*(15u+0.5u+9u)/1u}
.ends div_buf
