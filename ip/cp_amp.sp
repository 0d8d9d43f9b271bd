* replica amplifier for cp_core, two-stage Miller
.subckt cp_amp inp inn out en ib_amp vdd vss

* enable
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffb ib_amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; bias off while en is low
xmoff1 o1 en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoff2 out en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ; trim source off while en is low

* bias
xmb ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u ; 10 uA diode
xmtail cs ib_amp vdd vdd sg13_lv_pmos w=4u l=1u ; 10 uA tail

* input pair, wells tied to sources
* wide pair in weak inversion keeps Vsg low, so the input reaches 0.5 V at 1.08 V and -40 C
xm1 d1 inn cs cs sg13_lv_pmos w=10u l=1u ng=2
xm2 o1 inp cs cs sg13_lv_pmos w=10u l=1u ng=2
xm3 d1 d1 vss vss sg13_lv_nmos w=1u l=1u
xm4 o1 d1 vss vss sg13_lv_nmos w=1u l=1u

* output stage
xm5 out o1 vss vss sg13_lv_nmos w=8u l=1u ; 8x xm4 for 40 uA at the first stage's balance point
xm6 out ib_amp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; 40 uA

* Miller compensation with nulling resistor
xrz o1 cz vss rppd w=1u l=6u ; about 1/gm of xm5, so the zero goes far out
xcc cz out cap_cmim w=25.8u l=25.8u ; 1 pF

* wire loads
cw_en_b en_b vss {2e-15 + 0.15e-9*(1.5e-6 + 1.0e-6)} ; wire load
cw_ib_amp ib_amp vss {2e-15 + 0.15e-9*(0.5e-6 + 4e-6 + 4e-6 + 16e-6)} ; wire load
cw_cs cs vss {2e-15 + 0.15e-9*(4e-6 + 20e-6)} ; wire load
cw_d1 d1 vss {2e-15 + 0.15e-9*(10e-6 + 2e-6)} ; wire load
cw_o1 o1 vss {2e-15 + 0.15e-9*(10e-6 + 1e-6 + 8e-6 + 0.5e-6)} ; wire load
cw_cz cz vss 2e-15 ; wire load
cw_inp inp vss {0.15e-9*10e-6} ; wire load share on the replica node
cw_out out vss {0.15e-9*(8e-6 + 16e-6 + 0.5e-6)} ; wire load share on the trim node
.ends cp_amp
