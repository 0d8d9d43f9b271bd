* C1 precharge during the start hold, and the divider enable
.subckt precharge vc1 en hold alive ib_cp div_en vdd vss

* active while en and hold are both high
xan1 act_b en anm vss sg13_lv_nmos w=2u l=0.13u
xan2 anm hold vss vss sg13_lv_nmos w=2u l=0.13u
xap1 act_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
xap2 act_b hold vdd vdd sg13_lv_pmos w=2u l=0.13u
xai1 act act_b vss vss sg13_lv_nmos w=4u l=0.13u ; drives the sink switches
xai2 act act_b vdd vdd sg13_lv_pmos w=8u l=0.13u

* replica branch, five copies of the pump's 20 uA bias diode
* vref = I * R, and the follower's gate sits one replica Vgs above it. The copy is taken from
* ib_cp, which settles within a few ns of en. Taken from the amplifier's bias, it crept for
* 40 ns and the turn-off kicked the amplifier's bias by 60 mV.
xmrn rpm ib_cp vss vss sg13_lv_nmos w=4.55u l=0.42u ng=5 ; same finger as the pump's diode
xmrw rpd act rpm vss sg13_lv_nmos w=2u l=0.13u ; on the drain side, so the mirror stays exact
xmrp rpd rpd vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xmrc vg rpd vdd vdd sg13_lv_pmos w=8u l=0.3u ng=2
xmru rpd act vdd vdd sg13_lv_pmos w=1u l=0.13u ; copy off with the driver
xmrd vg vg vref vss sg13_lv_nmos w=10u l=0.13u ng=2 ; one twentieth of the follower
xrr vref rsr vss rppd w=0.5u l=7.55u ; 4.1 kohm, twenty times the sink
xmrz rsr act vss vss sg13_lv_nmos w=2u l=0.13u ; one twentieth of the sink switch
xmvo vg act_b vss vss sg13_lv_nmos w=1u l=0.13u ; follower off with the driver
* With the driver off, every node of the replica and the follower is tied to a rail, so the
* operating point with en low has no floating node.
xmrl rpm act_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmvr vref act_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* follower onto C1, 2 mA with a resistive sink
* The output resistance is 1/gm of the follower beside the sink, about 35 ohm, so C1 settles
* with a time constant near 3 ns. The follower only pulls up, so it cannot overshoot.
xmfh fd act_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ; supply switch, limits the first surge
xmfu fd act vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; drain to vdd while off, so the follower stays reverse biased
xmf fd vg vc1 vss sg13_lv_nmos w=200u l=0.13u ng=40
xrs vc1 rss vss rppd w=10u l=7.55u ; 203 ohm, 2 mA at 0.4 V
xmsz rss act vss vss sg13_lv_nmos w=40u l=0.13u ng=10

* precharge done
* en through 100 kohm into 0.36 pF crosses the inverter threshold about 28 ns after en at
* tt, at least four driver time constants after the bias has settled at every corner. The
* divider, and with it the detector's two-edge hold, waits for this and for the tank
* amplitude, whichever comes later.
xrd en dly vss rppd w=0.5u l={100e3/260*0.5u} ; 100 kohm
xcd dly vss cap_cmim w=15.5u l=15.5u ; 0.36 pF
xdi1n done_b dly vss vss sg13_lv_nmos w=0.5u l=0.13u
xdi1p done_b dly vdd vdd sg13_lv_pmos w=1u l=0.13u
xdi2n done done_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xdi2p done done_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* divider enable, alive and done
xgn1 div_en_b alive gnm vss sg13_lv_nmos w=1u l=0.13u
xgn2 gnm done vss vss sg13_lv_nmos w=1u l=0.13u
xgp1 div_en_b alive vdd vdd sg13_lv_pmos w=1u l=0.13u
xgp2 div_en_b done vdd vdd sg13_lv_pmos w=1u l=0.13u
xgon div_en div_en_b vss vss sg13_lv_nmos w=2u l=0.13u ; drives both buffers' and div2's enables
xgop div_en div_en_b vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire loads, 2 fF + 0.15 fF/um
cw_act_b act_b vss {2f+0.15f*(4u+12u+1u+40u+1u)/1u}
cw_anm anm vss {2f+0.15f*4u/1u}
cw_act act vss {2f+0.15f*(2u+1u+2u+40u+0.5u)/1u}
cw_rpm rpm vss {2f+0.15f*6.55u/1u}
cw_rpd rpd vss {2f+0.15f*(2u+16u+1u)/1u}
cw_vg vg vss {2f+0.15f*(8u+10u+1u+200u)/1u}
cw_vref vref vss {2f+0.15f*10.5u/1u}
cw_rsr rsr vss {2f+0.15f*2.5u/1u}
cw_fd fd vss {2f+0.15f*240u/1u}
cw_rss rss vss {2f+0.15f*50u/1u}
cw_dly dly vss {2f+0.15f*2u/1u}
cw_done_b done_b vss {2f+0.15f*2.5u/1u}
cw_done done vss {2f+0.15f*3.5u/1u}
cw_gnm gnm vss {2f+0.15f*2u/1u}
cw_div_en_b div_en_b vss {2f+0.15f*8u/1u}
.ends precharge
