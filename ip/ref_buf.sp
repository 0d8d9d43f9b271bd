* reference squaring buffer, with the feedback path's stages
.subckt ref_buf in out vdd vss

* input inverter, kept small for the 15 fF input limit
* Its slow edge into the next pair is deliberate. A sharp edge makes this path's delay more
* supply-sensitive at slow than the divider's, whose first stage is driven by the tank sine.
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ; about 7 fF of gate with the PMOS
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for a centred trip point

* delay trim pair
* Sized with the path delay bench so that a 50 mV supply step moves this path's delay
* within 3 ps of the feedback path's at tt, slow and fast.
xa1 sa mid vss vss sg13_lv_nmos w=8u l=0.13u
xa2 sa mid vdd vdd sg13_lv_pmos w=16u l=0.13u
xb1 sb sa vss vss sg13_lv_nmos w=8u l=0.13u
xb2 sb sa vdd vdd sg13_lv_pmos w=16u l=0.13u

* as div_buf's second stage, on the same kind of supply switch
xsw vsw vss vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; held on
xn2 ck sb vss vss sg13_lv_nmos w=3u l=0.13u
xp2 ck sb vsw vdd sg13_lv_pmos w=6u l=0.13u ng=2

* as div2's rising output edge
* In div2 the fb edge is the clock discharging qbi through three NMOS in series, then the
* output inverter. Here the top two devices of the stack are held on.
xm7 qr ck vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xm8 qr ck c vss sg13_lv_nmos w=3u l=0.13u
xm9 c vdd d vss sg13_lv_nmos w=3u l=0.13u
xm10 d vdd vss vss sg13_lv_nmos w=3u l=0.13u
xmq1 qdum qr vss vss sg13_lv_nmos w=0.75u l=0.13u ; the divider's other gates on qbi
xmq2 qdum qr vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xqn out qr vss vss sg13_lv_nmos w=1.5u l=0.13u
xqp out qr vdd vdd sg13_lv_pmos w=3u l=0.13u

* wire loads, 2 fF + 0.15 fF/um
cw_mid mid vss {2f+0.15f*(3u+24u)/1u}
cw_sa sa vss {2f+0.15f*(24u+24u)/1u}
cw_sb sb vss {2f+0.15f*(24u+9u)/1u}
cw_vsw vsw vss {2f+0.15f*(16u+6u)/1u}
cw_ck ck vss {2f+0.15f*(9u+5.2u)/1u}
cw_c c vss {2f+0.15f*6u/1u}
cw_d d vss {2f+0.15f*6u/1u}
cw_qr qr vss {2f+0.15f*(2.2u+3u+2.25u+4.5u)/1u}
.ends ref_buf
