* true single-phase clock divide-by-two for the feedback path
.subckt div2 clk en q qb vdd vss

* stage 1, precharge while clk is low, data from qbi
xm1 a qbi vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; two PMOS in series must charge x in half a clock
xm2 x clk a vdd sg13_lv_pmos w=1.5u l=0.13u ; same as xm1
xm3 x qbi vss vss sg13_lv_nmos w=0.75u l=0.13u ; single NMOS is strong enough

* stage 2, evaluates on the rising clock edge
xm4 y clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; precharges y in the low half
xm5 y x b vss sg13_lv_nmos w=2.2u l=0.13u ; series pair, so wider than the precharge PMOS
xm6 b clk vss vss sg13_lv_nmos w=2.2u l=0.13u ; same as xm5

* stage 3 with reset
* While en is low the pull-down stack is cut and qbi is pulled high, so q stays low
* whatever the clock does and the first rising clock edge after en raises q.
xm7 qbi y vdd vdd sg13_lv_pmos w=2.2u l=0.13u ; charges qbi and the gates it feeds
xm8 qbi clk c vss sg13_lv_nmos w=3u l=0.13u ; three in series, so wider than stage 2
xm9 c y d vss sg13_lv_nmos w=3u l=0.13u ; same as xm8
xm10 d en vss vss sg13_lv_nmos w=3u l=0.13u ; reset footer, as wide as the stack above
xrst qbi en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; only holds qbi while the stack is cut

* outputs
xqn q qbi vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives the pfd input, about 10 fF
xqp q qbi vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the NMOS for equal edges
xqbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ; qb is unused at the top, minimum size
xqbp qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS

* wire loads
cw_a a vss {2f+0.15f*3u/1u}
cw_x x vss {2f+0.15f*(1.5u+0.75u+2.2u)/1u}
cw_b b vss {2f+0.15f*4.4u/1u}
cw_y y vss {2f+0.15f*(1.5u+2.2u+2.2u+3u)/1u}
cw_c c vss {2f+0.15f*6u/1u}
cw_d d vss {2f+0.15f*6u/1u}
cw_qbi qbi vss {2f+0.15f*(1.5u+0.75u+2.2u+3u+0.5u+4.5u)/1u}
.ends div2
