* vco_core: the drawn part of the VCO, complementary LC core with MOS varactors and band units
* The layout is matched against this netlist, so it holds only MOS and cap_cmim devices. Its
* wire loads sit in the vco cell above it, and its bias and logic in vco_ctrl.
* sizes from the surrogate search, python3 -m meteor.search --workers 5 --from-samples --write --accept-misses (search/choice.csv); missed in simulation: f_lo_mhz@tt, f_lo_mhz@slow, tail_margin_mv@slow
* cf lowered from the searched 1.51 pF to 1.30 pF, because the extracted core ran about 4% below
* the schematic one (vco_band on the extracted core, make layout, then signoff run signoff/vco_core.toml)
.subckt vco_core out_p out_n tail gp_p gp_n vg_p vg_n vvar b0p b0n b1p b1n band0_on band1_on
+ kc_p kc_n ib_tail en en_b vdd vss
+ wn=36u wp=96u wt=480u wv=214u cf=1.30p cu=0.12p

* fixed choices
.param lt=0.3u lv=0.5u wf=4u
.param cc={wp*0.13u*1.2e-2*8} ccv={wv*lv*1.2e-2*4}
.param wsw=20u wcl=2u
.param side_cc={sqrt(cc/1.5e-15)*1e-6} side_ccv={sqrt(ccv/1.5e-15)*1e-6}
.param side_cf={sqrt(cf/1.5e-15)*1e-6}
.param side_cu={sqrt(cu/1.5e-15)*1e-6} side_cu2={sqrt(2*cu/1.5e-15)*1e-6}

* tail mirror, 200 uA in, 2 mA out
* The tail gate is left unfiltered, so it follows the bias within a few ns of en.
* Inside the loop bandwidth the loop removes the tail noise that reaches the varactors.
xmtd ib_tail ib_tail vdd vdd sg13_lv_pmos w={wt/10} l={lt} ng={max(1,floor(wt/10/wf+0.5))}
xmt tail ib_tail vdd vdd sg13_lv_pmos w={wt} l={lt} ng={max(1,floor(wt/wf+0.5))}
xmtoff ib_tail en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtlo tail en_b vss vss sg13_lv_nmos w=1u l=0.13u

* cross-coupled pairs, PMOS gates AC-coupled; every coupling capacitor turns its top plate
* (first terminal) to the tank, so its Metal5 bottom plate loads the gate and not the tank
xmn1 out_p out_n vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/wf+0.5))}
xmn2 out_n out_p vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/wf+0.5))}
xmp1 out_p gp_p tail tail sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/wf+0.5))}
xmp2 out_n gp_n tail tail sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/wf+0.5))}
xccp out_n gp_p cap_cmim w={side_cc} l={side_cc}
xccn out_p gp_n cap_cmim w={side_cc} l={side_cc}

* output clamps of the start kick, driven from vco_ctrl
xmlop out_p kc_p vss vss sg13_lv_nmos w={wcl} l=0.13u
xmlon out_n kc_n vss vss sg13_lv_nmos w={wcl} l=0.13u

* fixed tank capacitance
xcfp out_p vss cap_cmim w={side_cf} l={side_cf}
xcfn out_n vss cap_cmim w={side_cf} l={side_cf}

* varactors
xvp vvar vg_p vvar vss sg13_lv_nmos w={wv} l={lv} ng={max(1,floor(wv/wf+0.5))}
xvn vvar vg_n vvar vss sg13_lv_nmos w={wv} l={lv} ng={max(1,floor(wv/wf+0.5))}
xcvp out_p vg_p cap_cmim w={side_ccv} l={side_ccv}
xcvn out_n vg_n cap_cmim w={side_ccv} l={side_ccv}

* band 0, one unit
xb0cp out_p b0p cap_cmim w={side_cu} l={side_cu}
xb0cn out_n b0n cap_cmim w={side_cu} l={side_cu}
xb0s b0p band0_on b0n vss sg13_lv_nmos w={wsw} l=0.13u ng={max(1,floor(wsw/wf+0.5))}

* band 1, two units
xb1cp out_p b1p cap_cmim w={side_cu2} l={side_cu2}
xb1cn out_n b1n cap_cmim w={side_cu2} l={side_cu2}
xb1s b1p band1_on b1n vss sg13_lv_nmos w={2*wsw} l=0.13u ng={max(1,floor(2*wsw/wf+0.5))}
.ends vco_core
