* constant-gm and Vgs/R bias currents for the VCO and the charge pump
.subckt bias en ib_tail ib_var ib_cp ib_amp vdd vss
.param rs=11.7e3 rv=26e3
.param wf=1u lb=2u
.param ncg_cp=5 nvr_cp=11 ncg_var=3 nvr_var=5 ncg_sink=3 nvr_sink=5

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* constant-gm core, 10 uA a branch
xm1 n1 n1 vss vss sg13_lv_nmos w={2*wf} l={lb} ng=2
xm2 pg n1 ns vss sg13_lv_nmos w={8*wf} l={lb} ng=8
xrs ns vss vss rppd w=1u l={rs/260*1u}
xp1 n1 pg vdd vdd sg13_lv_pmos w={8*wf} l={lb} ng=8
xp2 pg pg vdd vdd sg13_lv_pmos w={8*wf} l={lb} ng=8

* start-up
xsul su en_b vdd vdd sg13_lv_pmos w=0.3u l=8u
xsus su n1 vss vss sg13_lv_nmos w=4u l=0.5u
xsui pg su vss vss sg13_lv_nmos w=1u l=0.5u

* Vgs/R branch, 10 uA
xp3 nb pg vdd vdd sg13_lv_pmos w={8*wf} l={lb} ng=8
xms nb nr vss vss sg13_lv_nmos w=20u l=1u ng=10
xmf nv nb nr vss sg13_lv_nmos w=8u l=0.5u ng=4
xrv nr vss vss rppd w=1u l={rv/260*1u}
xp4 nv nv vdd vdd sg13_lv_pmos w={8*wf} l={lb} ng=8
xcb nb vss cap_cmim w=10u l=10u

* mixed sink reference, 10 uA
xpsg nt pg vdd vdd sg13_lv_pmos w={ncg_sink*wf} l={lb} ng=ncg_sink
xpsv nt nv vdd vdd sg13_lv_pmos w={nvr_sink*wf} l={lb} ng=nvr_sink
xmt nt nt vss vss sg13_lv_nmos w={2*wf} l={lb} ng=2

* off state
xoff1 n1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff2 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff3 nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff4 nv en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoff5 su en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff6 nt en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* outputs
xotail ib_tail nt vss vss sg13_lv_nmos w={40*wf} l={lb} ng=40
xoamp ib_amp nt vss vss sg13_lv_nmos w={2*wf} l={lb} ng=2
xocpg ib_cp pg vdd vdd sg13_lv_pmos w={ncg_cp*wf} l={lb} ng=ncg_cp
xocpv ib_cp nv vdd vdd sg13_lv_pmos w={nvr_cp*wf} l={lb} ng=nvr_cp
xovrg ib_var pg vdd vdd sg13_lv_pmos w={ncg_var*wf} l={lb} ng=ncg_var
xovrv ib_var nv vdd vdd sg13_lv_pmos w={nvr_var*wf} l={lb} ng=nvr_var
.ends bias
