* constant-gm and Vgs/R bias currents for the VCO and the charge pump
.subckt bias en ib_tail ib_var ib_cp ib_amp vdd vss
.param rs=24e3 rv=26e3

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* constant-gm core, about 11 uA a branch
* m1 to m2 is 16 to keep the core's own loop gain low, so it settles in about 2 ns.
* The PMOS pair runs at twice the finger current of the mirrors, and only the pair sits on
* pg, because every copy on pg slows the core's slow mode.
xm1 n1 n1 vss vss sg13_lv_nmos w=0.5u l=1u ; strong inversion
xm2 pg n1 ns vss sg13_lv_nmos w=8u l=1u ng=8 ; 16 times m1
xrs ns vss vss rppd w=1u l={rs/260*1u}
xp1 n1 pg vdd vdd sg13_lv_pmos w=2u l=1u ng=4
xp2 pg pg vdd vdd sg13_lv_pmos w=2u l=1u ng=4
* The capacitor across rs lets m2 answer faster than its degenerated gm. It shortens the
* core's settling time. Above about 150 fF the core rings.
xcs ns vss cap_cmim w=4.2u l=4.2u ; 26 fF

* output reference, a copy of m2 and rs into its own diode
* The mirrors hang on pgo, outside the core loop.
xm2c pgo n1 nsc vss sg13_lv_nmos w=8u l=1u ng=8 ; equal to m2
xrsc nsc vss vss rppd w=1u l={rs/260*1u}
xpo pgo pgo vdd vdd sg13_lv_pmos w=4u l=1u ng=8 ; mirror finger current

* Vgs/R branch, about 10 uA
xp3 nb pgo vdd vdd sg13_lv_pmos w=2u l=1u ng=4 ; half the branch current
xms nb nr vss vss sg13_lv_nmos w=10u l=1u ng=5 ; same density as at full current
xmf nv nb nr vss sg13_lv_nmos w=8u l=0.5u ng=4
xrv nr vss vss rppd w=1u l={rv/260*1u}
xp4 nv nv vdd vdd sg13_lv_pmos w=4u l=1u ng=8 ; mirror finger current

* start-up
* su rises with en and kicks pg, pgo, nv and nt toward their operating points. Once n1
* conducts, xsus pulls su back to ground and every kick device is off.
xsul su en_b vdd vdd sg13_lv_pmos w=0.32u l=1u ; weak pull-up
xsus su n1 vss vss sg13_lv_nmos w=2.2u l=0.45u ; releases near the threshold of m1
xsui pg su vss vss sg13_lv_nmos w=0.15u l=0.53u ; core kick
xsuo pgo su vss vss sg13_lv_nmos w=0.15u l=0.8u ; output reference kick
xsuv nv su nb vss sg13_lv_nmos w=1u l=0.8u ; Vgs/R kick, nv charge into nb
xsut vdd su nt vss sg13_lv_nmos w=0.4u l=0.5u ; sink reference kick

* sink reference, 20 uA
xpsg nt pgo vdd vdd sg13_lv_pmos w=3u l=1u ng=6
xpsv nt nv vdd vdd sg13_lv_pmos w=5u l=1u ng=10
xmt nt nt vss vss sg13_lv_nmos w=1u l=1u ng=4 ; narrow fingers for a light nt

* off state
xoff1 n1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff2 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff3 nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff4 nv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff5 su en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff6 nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff7 pgo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* outputs
* The finger counts are trimmed to the currents the VCO and the pump were tuned on
* (216, 10.5, 20.8 and 10.7 uA at tt).
xotail ib_tail nt vss vss sg13_lv_nmos w=10.25u l=1u ng=41
xoamp ib_amp nt vss vss sg13_lv_nmos w=0.51u l=1u ng=2
xocpg ib_cp pgo vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5
xocpv ib_cp nv vdd vdd sg13_lv_pmos w=5.5u l=1u ng=11
xovrg ib_var pgo vdd vdd sg13_lv_pmos w=1.5u l=1u ng=3
xovrv ib_var nv vdd vdd sg13_lv_pmos w=2.5u l=1u ng=5

* wire loads, 2 fF plus 0.15 fF per um of attached device width
cw_en_b en_b vss {2f+0.15f*3.82} ; wire load
cw_n1 n1 vss {2f+0.15f*21.2} ; wire load
cw_pg pg vss {2f+0.15f*12.65} ; wire load
cw_ns ns vss {2f+0.15f*8} ; wire load
cw_nsc nsc vss {2f+0.15f*8} ; wire load
cw_pgo pgo vss {2f+0.15f*21.65} ; wire load
cw_su su vss {2f+0.15f*5.82} ; wire load
cw_nb nb vss {2f+0.15f*21.5} ; wire load
cw_nr nr vss {2f+0.15f*18} ; wire load
cw_nv nv vss {2f+0.15f*26.5} ; wire load
cw_nt nt vss {2f+0.15f*20.66} ; wire load
cw_ib_tail ib_tail vss {0.15f*10.25} ; wire load share, vco_core adds its own
cw_ib_amp ib_amp vss {0.15f*0.51} ; wire load share, cp_amp adds its own
cw_ib_cp ib_cp vss {0.15f*8} ; wire load share, cp_core adds its own
cw_ib_var ib_var vss {0.15f*4} ; wire load share, vco_core adds its own
.ends bias
