* complementary LC VCO core with MOS varactors and four cmim bands
* sizes from the surrogate search, python3 -m meteor.search --workers 5 --from-samples --write --accept-misses (search/choice.csv); missed in simulation: f_lo_mhz@tt, f_lo_mhz@slow, tail_margin_mv@slow
.subckt vco_core vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd vss
+ wn=36u wp=96u wt=480u wv=214u cf=1.51p

* fixed choices
.param lt=0.3u lv=0.5u wf=4u
.param cc={wp*0.13u*1.2e-2*8} ccv={wv*lv*1.2e-2*4}
.param cu=0.12p wsw=20u
.param rbias_p=5e3 rgate=2e6 rnet=250 cnet=2p
.param rflat=20e3 wd=2u nrep=40
.param side_cc={sqrt(cc/1.5e-15)*1e-6} side_ccv={sqrt(ccv/1.5e-15)*1e-6}
.param side_cf={sqrt(cf/1.5e-15)*1e-6} side_cnet={sqrt(cnet/1.5e-15)*1e-6}
.param side_cu={sqrt(cu/1.5e-15)*1e-6} side_cu2={sqrt(2*cu/1.5e-15)*1e-6}

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* start window
* The gate bias bypass stays on while hold is high or for about 40 ns after en, whichever
* ends later. Start-up edges from the divider can release the detector's hold before
* the bias has settled, and the gate filter would then take microseconds to catch up.
xrsw en en_rc vss rhigh w=0.5u l=62u ; about 200 kohm
xcsw en_rc vss cap_cmim w=14u l=14u ; 0.3 pF, 60 ns with the resistor
xwin en_late en_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
xwip en_late en_rc vdd vdd sg13_lv_pmos w=1u l=0.13u
xwan1 start_b en wmid vss sg13_lv_nmos w=1u l=0.13u
xwan2 wmid en_late vss vss sg13_lv_nmos w=1u l=0.13u
xwap1 start_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xwap2 start_b en_late vdd vdd sg13_lv_pmos w=1u l=0.13u
xwon1 hold_b hold vss vss sg13_lv_nmos w=1u l=0.13u
xwon2 hold_b start vss vss sg13_lv_nmos w=1u l=0.13u
xwop1 hold_b hold wop vdd sg13_lv_pmos w=2u l=0.13u
xwop2 wop start vdd vdd sg13_lv_pmos w=2u l=0.13u
xwsn start start_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xwsp start start_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xhin bypass hold_b vss vss sg13_lv_nmos w=1u l=0.13u
xhip bypass hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* tail mirror, 200 uA in, 2 mA out
* The tail gate is left unfiltered, so it follows the bias within a few ns of en.
* Inside the loop bandwidth the loop removes the tail noise that reaches the varactors.
xmtd ib_tail ib_tail vdd vdd sg13_lv_pmos w={wt/10} l={lt} ng={max(1,floor(wt/10/wf+0.5))}
xmt tail ib_tail vdd vdd sg13_lv_pmos w={wt} l={lt} ng={max(1,floor(wt/wf+0.5))}
xmtoff ib_tail en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtlo tail en_b vss vss sg13_lv_nmos w=1u l=0.13u

* cross-coupled pairs, PMOS gates AC-coupled
xmn1 out_p out_n vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/wf+0.5))}
xmn2 out_n out_p vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1,floor(wn/wf+0.5))}
xmp1 out_p gp_p tail tail sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/wf+0.5))}
xmp2 out_n gp_n tail tail sg13_lv_pmos w={wp} l=0.13u ng={max(1,floor(wp/wf+0.5))}
xccp gp_p out_n cap_cmim w={side_cc} l={side_cc}
xccn gp_n out_p cap_cmim w={side_cc} l={side_cc}
xrgp gp_p vbp vss rppd w=0.5u l={rbias_p/260*0.5u}
xrgn gp_n vbp vss rppd w=0.5u l={rbias_p/260*0.5u}
xmlop out_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmlon out_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* PMOS gate bias, 40 uA into 4 kohm
xmbp vbp ib_tail vdd vdd sg13_lv_pmos w={wt/50} l={lt} ng={max(1,floor(wt/50/wf+0.5))}
xrbp vbp vss vss rppd w=1u l=15u
xcbp vbp vss cap_cmim w=25u l=25u

* fixed tank capacitance
xcfp out_p vss cap_cmim w={side_cf} l={side_cf}
xcfn out_n vss cap_cmim w={side_cf} l={side_cf}

* varactors
xvp vvar vg_p vvar vss sg13_lv_nmos w={wv} l={lv} ng={max(1,floor(wv/wf+0.5))}
xvn vvar vg_n vvar vss sg13_lv_nmos w={wv} l={lv} ng={max(1,floor(wv/wf+0.5))}
xcvp vg_p out_p cap_cmim w={side_ccv} l={side_ccv}
xcvn vg_n out_n cap_cmim w={side_ccv} l={side_ccv}

* control network to the varactors
xrc1 vctrl vmid vss rppd w=4u l={(rnet-17)/260*4u}
xcc1 vmid vss cap_cmim w={side_cnet} l={side_cnet}
xrc2 vmid vvar vss rppd w=4u l={(rnet-17)/260*4u}
xcc2 vvar vss cap_cmim w=15u l=15u

* varactor gate bias
* The gate resistors filter the bias noise below 10 kHz, so their time constant is
* tens of microseconds. While the bypass is on a replica at nrep times the current
* drives the gates directly and settles them within the start-up.
xmvi ib_var ib_var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvm pv ib_var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvpd pv pv vdd vdd sg13_lv_pmos w=8u l=2u ng=8
xmvps vgb pv vdd vdd sg13_lv_pmos w=8u l=2u ng=8
xmvd vgb vgb vgs_ref vss sg13_lv_nmos w={wd} l={lv}
xrvg vgs_ref vss vss rppd w=1u l={rflat/260*1u}
xrvp vg_p vgb vss rhigh w=0.5u l={rgate/1470*0.46u}
xrvn vg_n vgb vss rhigh w=0.5u l={rgate/1470*0.46u}
xmvpr vgr_s pv vdd vdd sg13_lv_pmos w={nrep*8u} l=2u ng={nrep*8}
xmvrs vgr hold_b vgr_s vdd sg13_lv_pmos w=40u l=0.13u ng=10
xmvr vgr vgr vgs_rep vss sg13_lv_nmos w={nrep*wd} l={lv} ng={nrep}
xrvr vgs_rep vss vss rppd w={nrep*1u} l={rflat/260*1u}
xsvpn vg_p bypass vgr vss sg13_lv_nmos w=10u l=0.13u ng=4
xsvpp vg_p hold_b vgr vdd sg13_lv_pmos w=20u l=0.13u ng=5
xsvnn vg_n bypass vgr vss sg13_lv_nmos w=10u l=0.13u ng=4
xsvnp vg_n hold_b vgr vdd sg13_lv_pmos w=20u l=0.13u ng=5
xmvlo ib_var en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmvlr vgr hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* band 0, one unit
xb0i band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb0ip band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb0o band0_on band0_b vss vss sg13_lv_nmos w=1u l=0.13u
xb0op band0_on band0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb0cp out_p b0p cap_cmim w={side_cu} l={side_cu}
xb0cn out_n b0n cap_cmim w={side_cu} l={side_cu}
xb0s b0p band0_on b0n vss sg13_lv_nmos w={wsw} l=0.13u ng={max(1,floor(wsw/wf+0.5))}
xb0rp b0p band0_b vss rppd w=0.5u l=40u
xb0rn b0n band0_b vss rppd w=0.5u l=40u

* band 1, two units
xb1i band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1ip band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1o band1_on band1_b vss vss sg13_lv_nmos w=1u l=0.13u
xb1op band1_on band1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb1cp out_p b1p cap_cmim w={side_cu2} l={side_cu2}
xb1cn out_n b1n cap_cmim w={side_cu2} l={side_cu2}
xb1s b1p band1_on b1n vss sg13_lv_nmos w={2*wsw} l=0.13u ng={max(1,floor(2*wsw/wf+0.5))}
xb1rp b1p band1_b vss rppd w=0.5u l=40u
xb1rn b1n band1_b vss rppd w=0.5u l=40u

* wire load, 2 fF plus 0.15 fF per um of attached device width
cw_out_p out_p vss {2f+0.15f*(2*wn+wp+0.5u)/1u} ; wire load
cw_out_n out_n vss {2f+0.15f*(2*wn+wp+0.5u)/1u} ; wire load
cw_tail tail vss {2f+0.15f*(wt+2*wp+1u)/1u} ; wire load
cw_ib_tail ib_tail vss {2f+0.15f*(wt*1.12+5u)/1u} ; wire load
cw_gp_p gp_p vss {2f+0.15f*wp/1u} ; wire load
cw_gp_n gp_n vss {2f+0.15f*wp/1u} ; wire load
cw_vbp vbp vss {2f+0.15f*(wt/50)/1u} ; wire load
cw_vg_p vg_p vss {2f+0.15f*(wv+30u)/1u} ; wire load
cw_vg_n vg_n vss {2f+0.15f*(wv+30u)/1u} ; wire load
cw_vvar vvar vss {2f+0.15f*2*wv/1u} ; wire load
cw_vmid vmid vss 2f ; wire load
cw_ib_var ib_var vss {2f+0.15f*4.5u/1u} ; wire load
cw_pv pv vss {2f+0.15f*(18u+nrep*8u)/1u} ; wire load
cw_vgb vgb vss {2f+0.15f*(8u+wd)/1u} ; wire load
cw_vgs_ref vgs_ref vss {2f+0.15f*wd/1u} ; wire load
cw_vgr_s vgr_s vss {2f+0.15f*(nrep*8u+40u)/1u} ; wire load
cw_vgr vgr vss {2f+0.15f*(40u+nrep*wd+60.5u)/1u} ; wire load
cw_vgs_rep vgs_rep vss {2f+0.15f*nrep*wd/1u} ; wire load
cw_en_b en_b vss {2f+0.15f*8.5u/1u} ; wire load
cw_hold_b hold_b vss {2f+0.15f*(87u)/1u} ; wire load
cw_bypass bypass vss {2f+0.15f*(22u)/1u} ; wire load
cw_en_rc en_rc vss 2.2f ; wire load
cw_start_b start_b vss 2.6f ; wire load
cw_b0p b0p vss {2f+0.15f*wsw/1u} ; wire load
cw_b0n b0n vss {2f+0.15f*wsw/1u} ; wire load
cw_b1p b1p vss {2f+0.15f*2*wsw/1u} ; wire load
cw_b1n b1n vss {2f+0.15f*2*wsw/1u} ; wire load
cw_band0_b band0_b vss {2f+0.15f*4.5u/1u} ; wire load
cw_band1_b band1_b vss {2f+0.15f*4.5u/1u} ; wire load
cw_band0_on band0_on vss {2f+0.15f*(3u+wsw)/1u} ; wire load
cw_band1_on band1_on vss {2f+0.15f*(3u+2*wsw)/1u} ; wire load
.ends vco_core
