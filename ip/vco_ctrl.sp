* vco_ctrl: the VCO's bias, start and band logic beside the drawn core (schematic only)
.subckt vco_ctrl vctrl band1 band0 ib_tail ib_var hold en en_b gp_p gp_n vg_p vg_n vvar
+ b0p b0n b1p b1n band0_on band1_on kc_p kc_n vdd vss
+ wt=480u rflat=20e3

* fixed choices
* wt repeats the core's tail width, which the PMOS gate bias mirror scales from.
.param lt=0.3u lv=0.5u wf=4u
.param rbias_p=5e3 rgate=2e6 rnet=250 cnet=1p
.param wd=2u
* varactor-bias mirror
.param wvp=4u lvp=1u
* gate bias driver, its bias taken from the tail mirror input
.param wgf=12u wgt=48u ngt=8 lgt=0.3u wgi=16u lgi=0.3u wgl=80u lgl=1u wgn=16u lgn=1u rgn=1e3
.param rsen=20e3 csen=0.1p cgo=0.2p wgs=2u wgh=8u
* start kick
.param rkick=40e3 ckick=20f
.param side_csen={sqrt(csen/1.5e-15)*1e-6} side_cgo={sqrt(cgo/1.5e-15)*1e-6}
.param side_ckick={sqrt(ckick/1.5e-15)*1e-6} side_cnet={sqrt(cnet/1.5e-15)*1e-6}

* enable
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* start window
* The gate bias bypass stays on while hold is high or for about 40 ns after en, whichever
* ends later. Start-up edges from the divider can release the detector's hold before
* the bias has settled, and the gate filter would then take microseconds to catch up.
* rppd rather than rhigh, whose temperature coefficient moved the window from 27 ns at
* fast to over 50 ns at slow
xrsw en en_rc vss rppd w=0.5u l={100e3/260*0.5u} ; 100 kohm
xcsw en_rc vss cap_cmim w=20u l=20u ; 0.6 pF, 60 ns with the resistor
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

* PMOS gate bias resistors of the cross-coupled pair
xrgp gp_p vbp vss rppd w=0.5u l={rbias_p/260*0.5u}
xrgn gp_n vbp vss rppd w=0.5u l={rbias_p/260*0.5u}

* start kick, driving the core's output clamps
* Both output clamps hold the tank low until the tail has had time to come up, then out_p
* is released about 0.1 ns before out_n. Meanwhile the out_n clamp still sinks its side's
* current, so out_p rises alone: a differential step of tens of mV, and the core does not
* wait for the tank noise. kd crosses the NAND threshold about 8 ns after en.
xkr en kd vss rppd w=0.5u l={rkick/260*0.5u}
xkc kd vss cap_cmim w=14u l=14u ; 0.3 pF
xkn1 kc_p en kn vss sg13_lv_nmos w=1u l=0.13u
xkn2 kn kd vss vss sg13_lv_nmos w=1u l=0.13u
xkp1 kc_p en vdd vdd sg13_lv_pmos w=1u l=0.13u
xkp2 kc_p kd vdd vdd sg13_lv_pmos w=1u l=0.13u
* out_n follows through two inverters and a small load
xkd1n kx kc_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xkd1p kx kc_p vdd vdd sg13_lv_pmos w=1u l=0.13u
xkx kx vss cap_cmim w={side_ckick} l={side_ckick}
xkd2n kc_n kx vss vss sg13_lv_nmos w=1u l=0.13u
xkd2p kc_n kx vdd vdd sg13_lv_pmos w=2u l=0.13u

* PMOS gate bias, 40 uA into 4 kohm
xmbp vbp ib_tail vdd vdd sg13_lv_pmos w={wt/50} l={lt} ng={max(1,floor(wt/50/wf+0.5))}
xrbp vbp vss vss rppd w=1u l=15u
xcbp vbp vss cap_cmim w=25u l=25u

* control network to the varactors
xrc1 vctrl vmid vss rppd w=4u l={(rnet-17)/260*4u}
xcc1 vmid vss cap_cmim w={side_cnet} l={side_cnet}
xrc2 vmid vvar vss rppd w=4u l={(rnet-17)/260*4u}
xcc2 vvar vss cap_cmim w=15u l=15u

* varactor gate bias
* The gate resistors filter the bias noise below about 13 kHz, so their time constant is
* about 12 us. While the bypass is on, a transconductance amplifier copies the filtered
* branch's voltage vgb onto the gates. Its two output halves are current outputs, one on
* each gate, so the bypass does not short the gates together at the tank frequency. It
* lowers the swing by about 6% while on. The loop senses the gates' mean through xrsp and
* xrsn. A replica that
* drove both gates through switches damped the tank to half its swing during the window,
* and with its 40-times PMOS on the mirror node it settled in hundreds of ns, so the gates
* were released some 0.3 V low and the VCO in the loop ran 3 to 4% fast.
xmvi ib_var ib_var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvm pv ib_var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvpd pv pv vdd vdd sg13_lv_pmos w={wvp} l={lvp} ng={max(1,floor(wvp/wf+0.5))}
xmvps vgb pv vdd vdd sg13_lv_pmos w={wvp} l={lvp} ng={max(1,floor(wvp/wf+0.5))}
xmvd vgb vgb vgs_ref vss sg13_lv_nmos w={wd} l={lv}
xrvg vgs_ref vss vss rppd w=1u l={rflat/260*1u}
xrvp vg_p vgb vss rhigh w=0.5u l={rgate/1470*0.46u}
xrvn vg_n vgb vss rhigh w=0.5u l={rgate/1470*0.46u}
xmvlo ib_var en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* gate bias driver, on while bypass is high
* A symmetrical transconductance amplifier: both input drains see the same diode, so the
* only systematic offset comes from the output mirrors, which are long (PMOS) or
* degenerated to sit near the output voltage (NMOS).
* bias: a copy of the tail mirror input into an NMOS diode, then the tail
xgf gfd ib_tail gfs vdd sg13_lv_pmos w={wgf} l={lt} ng={max(1,floor(wgf/wf+0.5))}
xgfs gfs hold_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xgfd gfd gfd vss vss sg13_lv_nmos w={wgt/ngt} l={lgt}
xgfo gfd hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xgt gtail gfd vss vss sg13_lv_nmos w={wgt} l={lgt} ng={max(1,floor(wgt/wf+0.5))}
* Header and footer switches: with the driver off the output devices leak only through a
* stack of two, and their leakage can find no path through the mirror diodes. The diodes
* have switches of their own, sized for the same drop per unit of current, so that the
* mirrors stay exact. A 16 um output NMOS leaked 80 nA at fast through the diode's path.
xg3s g3s hold_b vdd vdd sg13_lv_pmos w={3*wgh} l=0.13u ng={max(1,floor(3*wgh/wf+0.5))}
xg7s g7s hold_b vdd vdd sg13_lv_pmos w={2*wgh} l=0.13u ng={max(1,floor(2*wgh/wf+0.5))}
xg6s g6f bypass vss vss sg13_lv_nmos w={wgh/2} l=0.13u ng={max(1,floor(wgh/2/wf+0.5))}
xg8s g8f bypass vss vss sg13_lv_nmos w={wgh} l=0.13u ng={max(1,floor(wgh/wf+0.5))}
* input pair: vgb against the gates' mean
xg1 ga vgb gtail vss sg13_lv_nmos w={wgi} l={lgi} ng={max(1,floor(wgi/wf+0.5))}
xg2 gb gsen gtail vss sg13_lv_nmos w={wgi} l={lgi} ng={max(1,floor(wgi/wf+0.5))}
xg3a ga ga g3s vdd sg13_lv_pmos w={wgl} l={lgl} ng={max(1,floor(wgl/wf+0.5))}
xg3b gb gb g3s vdd sg13_lv_pmos w={wgl} l={lgl} ng={max(1,floor(wgl/wf+0.5))}
* gb's current folded into a degenerated NMOS diode
xg5 gc gb g3s vdd sg13_lv_pmos w={wgl} l={lgl} ng={max(1,floor(wgl/wf+0.5))}
xg6 gc gc gcs vss sg13_lv_nmos w={wgn} l={lgn} ng={max(1,floor(wgn/wf+0.5))}
xrg6 gcs g6f vss rppd w=2u l={rgn/260*2u}
* output halves, one on each gate: PMOS from ga, NMOS from gc, each equal to one side
xg7p go_p ga g7s vdd sg13_lv_pmos w={wgl} l={lgl} ng={max(1,floor(wgl/wf+0.5))}
xg7n go_n ga g7s vdd sg13_lv_pmos w={wgl} l={lgl} ng={max(1,floor(wgl/wf+0.5))}
xg8p go_p gc g8p vss sg13_lv_nmos w={wgn} l={lgn} ng={max(1,floor(wgn/wf+0.5))}
xg8n go_n gc g8n vss sg13_lv_nmos w={wgn} l={lgn} ng={max(1,floor(wgn/wf+0.5))}
xrg8p g8p g8f vss rppd w=2u l={rgn/260*2u}
xrg8n g8n g8f vss rppd w=2u l={rgn/260*2u}
* off: the PMOS gates to vdd, the NMOS gate to vss
xgoa ga bypass vdd vdd sg13_lv_pmos w=1u l=0.13u
xgob gb bypass vdd vdd sg13_lv_pmos w=1u l=0.13u
xgoc gc hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* the gates' mean
xrsp vg_p gsen vss rppd w=0.5u l={rsen/260*0.5u}
xrsn vg_n gsen vss rppd w=0.5u l={rsen/260*0.5u}
xcsen gsen vss cap_cmim w={side_csen} l={side_csen}
* output switches, opened at the release before the driver stops, so that the order in
* which its halves turn off puts no charge on the gates; with the driver off its outputs
* are tied to vgb, so that the open switches see no voltage and leak nothing
xgsnp vg_p bypass go_p vss sg13_lv_nmos w={wgs} l=0.13u
xgspp vg_p hold_b go_p vdd sg13_lv_pmos w={2*wgs} l=0.13u
xgsnn vg_n bypass go_n vss sg13_lv_nmos w={wgs} l=0.13u
xgspn vg_n hold_b go_n vdd sg13_lv_pmos w={2*wgs} l=0.13u
xgtp go_p bypass vgb vdd sg13_lv_pmos w=0.5u l=0.13u
xgtn go_n bypass vgb vdd sg13_lv_pmos w=0.5u l=0.13u
* The output nodes keep most of the tank swing off the output devices, which at slow
* would leave saturation on the peaks and pull the gates' mean down.
xcgop go_p vss cap_cmim w={side_cgo} l={side_cgo}
xcgon go_n vss cap_cmim w={side_cgo} l={side_cgo}

* band 0 decoder and the unit's pull-downs
xb0i band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb0ip band0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb0o band0_on band0_b vss vss sg13_lv_nmos w=1u l=0.13u
xb0op band0_on band0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb0rp b0p band0_b vss rppd w=0.5u l=40u
xb0rn b0n band0_b vss rppd w=0.5u l=40u

* band 1 decoder and the units' pull-downs
xb1i band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1ip band1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb1o band1_on band1_b vss vss sg13_lv_nmos w=1u l=0.13u
xb1op band1_on band1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb1rp b1p band1_b vss rppd w=0.5u l=40u
xb1rn b1n band1_b vss rppd w=0.5u l=40u

* wire load, 2 fF plus 0.15 fF per um of attached device width
cw_vbp vbp vss {2f+0.15f*(wt/50)/1u} ; wire load
cw_go_p go_p vss {2f+0.15f*(wgl+wgn+3*wgs+0.5u)/1u} ; wire load
cw_go_n go_n vss {2f+0.15f*(wgl+wgn+3*wgs+0.5u)/1u} ; wire load
cw_vmid vmid vss 2f ; wire load
cw_ib_var ib_var vss {2f+0.15f*4.5u/1u} ; wire load
cw_pv pv vss {2f+0.15f*(2u+2*wvp)/1u} ; wire load
cw_vgb vgb vss {2f+0.15f*(wvp+wd+wgi+1u)/1u} ; wire load
cw_vgs_ref vgs_ref vss {2f+0.15f*wd/1u} ; wire load
cw_gfd gfd vss {2f+0.15f*(wgf+wgt/ngt+wgt+0.5u)/1u} ; wire load
cw_gfs gfs vss {2f+0.15f*(wgf+4u)/1u} ; wire load
cw_gtail gtail vss {2f+0.15f*(wgt+2*wgi)/1u} ; wire load
cw_ga ga vss {2f+0.15f*(3*wgl+wgi+1u)/1u} ; wire load
cw_gb gb vss {2f+0.15f*(2*wgl+wgi+1u)/1u} ; wire load
cw_g8f g8f vss {2f+0.15f*wgh/1u} ; wire load
cw_g6f g6f vss {2f+0.15f*wgh/2/1u} ; wire load
cw_g7s g7s vss {2f+0.15f*(2*wgl+2*wgh)/1u} ; wire load
cw_g3s g3s vss {2f+0.15f*(3*wgl+3*wgh)/1u} ; wire load
cw_gc gc vss {2f+0.15f*(wgl+3*wgn+0.5u)/1u} ; wire load
cw_gsen gsen vss {2f+0.15f*wgi/1u} ; wire load
cw_kd kd vss {2f+0.15f*2u/1u} ; wire load
cw_kx kx vss {2f+0.15f*4.5u/1u} ; wire load
cw_hold_b hold_b vss {2f+0.15f*(11.5u+4*wgs+5*wgh)/1u} ; wire load
cw_bypass bypass vss {2f+0.15f*(2u+2*wgs+1.5*wgh)/1u} ; wire load
cw_en_rc en_rc vss 2.2f ; wire load
cw_start_b start_b vss 2.6f ; wire load
cw_band0_b band0_b vss {2f+0.15f*4.5u/1u} ; wire load
cw_band1_b band1_b vss {2f+0.15f*4.5u/1u} ; wire load
.ends vco_ctrl
