* vco: the drawn core and its control side
.subckt vco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd vss

xcore out_p out_n tail gp_p gp_n vg_p vg_n vvar b0p b0n b1p b1n band0_on band1_on
+ kc_p kc_n ib_tail en en_b vdd vss vco_core
xctrl vctrl band1 band0 ib_tail ib_var hold en en_b gp_p gp_n vg_p vg_n vvar
+ b0p b0n b1p b1n band0_on band1_on kc_p kc_n vdd vss vco_ctrl

* wire load of the core's nets, 2 fF plus 0.15 fF per um of attached device width
* These estimates go once the extracted core replaces its schematic, since the extraction
* carries the core's own wiring. The sizes repeat the core's defaults.
.param wn=36u wp=96u wt=480u wv=214u wsw=20u wcl=2u
cw_out_p out_p vss {2f+0.15f*(2*wn+wp+wcl)/1u} ; wire load
cw_out_n out_n vss {2f+0.15f*(2*wn+wp+wcl)/1u} ; wire load
cw_tail tail vss {2f+0.15f*(wt+2*wp+1u)/1u} ; wire load
cw_ib_tail ib_tail vss {2f+0.15f*(wt*1.12+17u)/1u} ; wire load
cw_gp_p gp_p vss {2f+0.15f*wp/1u} ; wire load
cw_gp_n gp_n vss {2f+0.15f*wp/1u} ; wire load
cw_vg_p vg_p vss {2f+0.15f*(wv+6u)/1u} ; wire load
cw_vg_n vg_n vss {2f+0.15f*(wv+6u)/1u} ; wire load
cw_vvar vvar vss {2f+0.15f*2*wv/1u} ; wire load
cw_en_b en_b vss {2f+0.15f*5.5u/1u} ; wire load
cw_kc_p kc_p vss {2f+0.15f*(3.5u+wcl)/1u} ; wire load
cw_kc_n kc_n vss {2f+0.15f*(3u+wcl)/1u} ; wire load
cw_b0p b0p vss {2f+0.15f*wsw/1u} ; wire load
cw_b0n b0n vss {2f+0.15f*wsw/1u} ; wire load
cw_b1p b1p vss {2f+0.15f*2*wsw/1u} ; wire load
cw_b1n b1n vss {2f+0.15f*2*wsw/1u} ; wire load
cw_band0_on band0_on vss {2f+0.15f*(3u+wsw)/1u} ; wire load
cw_band1_on band1_on vss {2f+0.15f*(3u+2*wsw)/1u} ; wire load
.ends vco
