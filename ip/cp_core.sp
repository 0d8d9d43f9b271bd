* switched-source charge pump with a matching replica branch
* sizes from the surrogate search, python3 -m meteor.search --workers 5 --from-samples --write --accept-misses (search/choice.csv); missed in simulation: f_lo_mhz@tt, f_lo_mhz@slow, tail_margin_mv@slow
.subckt cp_core vctrl rep trim up upb dn dnb en ib_cp vdd vss
+ wup=179.5u wdn=25.5u wswp=31.3u wswn=14.6u lsrc=0.42u

* enable
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter, static signal
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias chain
* every mirror device is built from the same finger (wdn/28 or wup/35) to keep the ratios exact
* the main down source carries 80% of Icp, the trim device the rest under cp_amp control
xmbn ib_cp ib_cp vss vss sg13_lv_nmos w={wdn/28} l={lsrc} ng=1 ; 20 uA diode, one finger
xmbm vbp ib_cp vss vss sg13_lv_nmos w={4*wdn/28} l={lsrc} ng=4 ; 80 uA into the PMOS diode
xmbp vbp vbp vdd vdd sg13_lv_pmos w={4*wup/35} l={lsrc} ng=4 ; 4 of the 35 up source fingers
xmoffp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; up source off while en is low
xmoffn ib_cp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; down sources off while en is low
xmrep rep en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; keeps the replica node defined while en is low

* main branch, sources switched onto vctrl
* The half-size dummies on vctrl are driven by the complements and cancel most of the
* switches' channel charge and gate feedthrough.
xmup xu vbp vdd vdd sg13_lv_pmos w={wup} l={lsrc} ng=35 ; 700 uA with 0.2 V of headroom at slow
xmsup vctrl upb xu vdd sg13_lv_pmos w={wswp} l=0.13u ng={max(1,floor(wswp/4e-6+0.5))} ; up switch
xmsupd vctrl up vctrl vdd sg13_lv_pmos w={wswp/2} l=0.13u ng={max(1,floor(wswp/8e-6+0.5))} ; up dummy
xmsdn vctrl dn xd vss sg13_lv_nmos w={wswn} l=0.13u ng={max(1,floor(wswn/4e-6+0.5))} ; down switch
xmsdnd vctrl dnb vctrl vss sg13_lv_nmos w={wswn/2} l=0.13u ng={max(1,floor(wswn/8e-6+0.5))} ; down dummy
xmdn xd ib_cp vss vss sg13_lv_nmos w={wdn} l={lsrc} ng=28 ; 560 uA main down source
xmtrim xd trim vss vss sg13_lv_nmos w={7*wdn/28} l={lsrc} ng=7 ; 140 uA with trim near ib_cp

* replica branch at one seventh, switches always on
* cp_amp moves trim until the replica's up and down currents meet with rep at vctrl, and the
* same trim sets the main down source, so the two currents match across the lock window.
xmupr xur vbp vdd vdd sg13_lv_pmos w={5*wup/35} l={lsrc} ng=5 ; 100 uA
xmsupr rep vss xur vdd sg13_lv_pmos w={wswp/7} l=0.13u ; always on, same drop as the up switch
xmsdnr rep vdd xdr vss sg13_lv_nmos w={wswn/7} l=0.13u ; always on, same drop as the down switch
xmdnr xdr ib_cp vss vss sg13_lv_nmos w={4*wdn/28} l={lsrc} ng=4 ; 80 uA
xmtrimr xdr trim vss vss sg13_lv_nmos w={wdn/28} l={lsrc} ng=1 ; 20 uA

* The replica node is high impedance, so it would put a low pole inside the cp_amp loop. A
* resistor to vctrl bounds that impedance. It carries no current while the loop holds rep at
* vctrl, and at 20 kohm it leaks little when the replica loop is pulled out of its range.
xrleak rep vctrl vss rppd w=1u l=75u ; about 20 kohm

* wire loads
cw_en_b en_b vss {2e-15 + 0.15e-9*(1.5e-6 + 1.0e-6)} ; wire load
cw_ib_cp ib_cp vss {2e-15 + 0.15e-9*(wdn/28 + 4*wdn/28 + wdn + 0.5e-6)} ; wire load
cw_vbp vbp vss {2e-15 + 0.15e-9*(4*wup/35 + 4*wdn/28 + wup + 0.5e-6)} ; wire load
cw_xu xu vss {2e-15 + 0.15e-9*(wup + wswp)} ; wire load
cw_xur xur vss {2e-15 + 0.15e-9*(6*wup/35)} ; wire load
cw_xdr xdr vss {2e-15 + 0.15e-9*(6*wdn/28)} ; wire load
cw_xd xd vss {2e-15 + 0.15e-9*(wdn + 7*wdn/28 + wswn)} ; wire load
cw_rep rep vss {2e-15 + 0.15e-9*((wswp + wswn)/7 + 0.5e-6)} ; wire load, cp_amp adds its share
cw_trim trim vss {2e-15 + 0.15e-9*(8*wdn/28)} ; wire load, cp_amp adds its share
.ends cp_core
