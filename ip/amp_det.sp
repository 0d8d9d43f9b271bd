* tank amplitude detector, releases the feedback divider once the core oscillates
.subckt amp_det inp inn en alive vdd vss

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xsw vs en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ; about 10 uA

* bias, about 8 uA into a diode of four rectifier units
xrbias vs vb vss rhigh w=0.5u l={90e3/1470*0.46u} ; 90 kohm, charges the coupling caps within a few ns
xmd vb vb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; four rectifier units, so each unit runs at 2 uA near weak inversion

* tank coupling
* The gate time constant is kept near 0.3 ns, so the gates follow the tank's common-mode
* rise at start-up (0.5 V in a few ns) within a few tens of millivolts. The reference gate
* sees the tank through half a cap from each side, so it carries that common mode too and
* none of the difference.
xccp inp gp cap_cmim w=3.65u l=3.65u ; 20 fF, about 3 fF of load on the tank
xccn inn gn cap_cmim w=3.65u l=3.65u ; 20 fF
xcrp inp gr cap_cmim w=2.6u l=2.6u ; 10 fF
xcrn inn gr cap_cmim w=2.6u l=2.6u ; 10 fF
xrgp gp vb vss rppd w=0.5u l={10e3/260*0.5u} ; 10 kohm
xrgn gn vb vss rppd w=0.5u l={10e3/260*0.5u} ; 10 kohm
xrgr gr vb vss rppd w=0.5u l={10e3/260*0.5u} ; 10 kohm

* rectifier, sinks the sum of both sides
* In weak inversion each side's mean current grows by the Bessel factor I0(a/nUt) of its swing a.
xmrp det_b gp vss vss sg13_lv_nmos w=4u l=0.13u ; one unit, as each diode finger
xmrn det_b gn vss vss sg13_lv_nmos w=4u l=0.13u

* reference, one unit mirrored four times
xmref md gr vss vss sg13_lv_nmos w=4u l=0.13u ; one rectifier unit at the common mode
xmpd md md vdd vdd sg13_lv_pmos w=2u l=0.13u ; short, so the mirror keeps up with the start-up ramps
xmpo det_b md vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; four units against two, so the swing must double the mean
xcdb vdd det_b cap_cmim w=4.5u l=4.5u ; 30 fF, rides out the mirror's lag on common-mode steps
xmpre det_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; det_b high while en is low

* output
xmi1n det det_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p det det_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* blanking
* The latch stays cleared for about 3 ns after en, while the bias and the coupling caps settle.
xrbl en en_rc vss rhigh w=0.5u l={100e3/1470*0.46u} ; 100 kohm
xcbl en_rc vss cap_cmim w=6.3u l=6.3u ; 60 fF
xmbln clear en_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
xmblp clear en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u

* set-reset latch, set by det, cleared while en is low and during the blanking
xmln1 alive clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xmln2 alive alive_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlp1 lx clear vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlp2 alive alive_b lx vdd sg13_lv_pmos w=1u l=0.13u
xmlm1 alive_b det vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlm2 alive_b alive vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlq1 ly det vdd vdd sg13_lv_pmos w=1u l=0.13u
xmlq2 alive_b alive ly vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
cw_en_b en_b vss {2f+0.15f*(1u+0.5u+1u)/1u}
cw_vb vb vss {2f+0.15f*16u/1u}
cw_gp gp vss {2f+0.15f*4u/1u}
cw_gn gn vss {2f+0.15f*4u/1u}
cw_gr gr vss {2f+0.15f*4u/1u}
cw_md md vss {2f+0.15f*12u/1u}
cw_det_b det_b vss {2f+0.15f*(16.5u+1.5u)/1u}
cw_det det vss {2f+0.15f*3u/1u}
cw_alive alive vss {2f+0.15f*4u/1u}
cw_alive_b alive_b vss {2f+0.15f*3u/1u}
cw_en_rc en_rc vss {2f+0.15f*1.5u/1u}
cw_clear clear vss {2f+0.15f*1.5u/1u}
.ends amp_det
