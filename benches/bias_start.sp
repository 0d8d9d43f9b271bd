meteor-lock bias start-up: from en rising, and from a 1 us VDD ramp with en tied high
.include ../ip/bias.sp

* Each output carries its real next stage. The devices below are copies of those in
* ip/vco_core.sp, ip/cp_core.sp and ip/cp_amp.sp, sized exactly as there, with their wire
* loads. Drains that the cells tie to nodes outside these mirrors go to the DC state those
* nodes hold during the start window: the VCO tail feeds a DC copy of the core (the tank
* inductor shorts out_p to out_n at DC), the pump's switches are open (hold keeps the
* detector in reset), the replica node and the pump's trim node sit where cp_amp holds them,
* and the gate-bias driver is on (hold high).
.subckt bias_loads tail var cp amp en vdd vss
.param wt=480u lt=0.3u wf=4u wn=36u wp=96u wd=2u lv=0.5u rflat=20e3 wvp=4u lvp=1u
.param wgf=12u wgt=48u ngt=8 lgt=0.3u wgi=16u lgi=0.3u wcl=2u rkick=40e3
.param wup=179.5u wdn=25.5u wswp=31.3u wswn=14.6u lsrc=0.42u
xenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* vco_core: tail mirror input, tail gate, PMOS-gate bias device, gate-bias driver's bias
* copy and enable pull-up
xmtd tail tail vdd vdd sg13_lv_pmos w={wt/10} l={lt} ng={max(1,floor(wt/10/wf+0.5))}
xmt vtail tail vdd vdd sg13_lv_pmos w={wt} l={lt} ng={max(1,floor(wt/wf+0.5))}
xmtoff tail en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmtlo vtail en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmbp vbp tail vdd vdd sg13_lv_pmos w={wt/50} l={lt} ng={max(1,floor(wt/50/wf+0.5))}
xrbp vbp vss vss rppd w=1u l=15u
xcbp vbp vss cap_cmim w=25u l=25u
xgf gfd tail gfs vdd sg13_lv_pmos w={wgf} l={lt} ng={max(1,floor(wgf/wf+0.5))}
xgfs gfs vss vdd vdd sg13_lv_pmos w=4u l=0.13u
xgfd gfd gfd vss vss sg13_lv_nmos w={wgt/ngt} l={lgt}
xgt vss gfd vss vss sg13_lv_nmos w={wgt} l={lgt} ng={max(1,floor(wgt/wf+0.5))}
* DC copy of the core on the tail, both pair devices of each kind with the outputs joined
xmn out out vss vss sg13_lv_nmos w={2*wn} l=0.13u ng={2*max(1,floor(wn/wf+0.5))}
xmp out gp vtail vtail sg13_lv_pmos w={2*wp} l=0.13u ng={2*max(1,floor(wp/wf+0.5))}
xrgp gp vbp vss rppd w=0.5u l={5e3/260*0.5u/2}
xmlo out kc vss vss sg13_lv_nmos w={2*wcl} l=0.13u
* output clamps' release, about 8 ns after en
xkr en kd vss rppd w=0.5u l={rkick/260*0.5u}
xkc kd vss cap_cmim w=14u l=14u
xkn1 kc en kn vss sg13_lv_nmos w=1u l=0.13u
xkn2 kn kd vss vss sg13_lv_nmos w=1u l=0.13u
xkp1 kc en vdd vdd sg13_lv_pmos w=1u l=0.13u
xkp2 kc kd vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_tail tail vss {2f+0.15f*(wt*1.12+wgf+5u)/1u} ; wire load of ib_tail in vco_core
cw_vtail vtail vss {2f+0.15f*(wt+2*wp+1u)/1u} ; wire load
cw_vbp vbp vss {2f+0.15f*(wt/50)/1u} ; wire load
cw_gfd gfd vss {2f+0.15f*(wgf+wgt/ngt+wgt+0.5u)/1u} ; wire load
cw_gfs gfs vss {2f+0.15f*(wgf+4u)/1u} ; wire load

* vco_core: varactor-bias mirror and the branch it feeds, up to the driver's input
xmvi var var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvm pv var vss vss sg13_lv_nmos w=2u l=2u ng=2
xmvpd pv pv vdd vdd sg13_lv_pmos w={wvp} l={lvp} ng={max(1,floor(wvp/wf+0.5))}
xmvps vgb pv vdd vdd sg13_lv_pmos w={wvp} l={lvp} ng={max(1,floor(wvp/wf+0.5))}
xmvd vgb vgb vgs_ref vss sg13_lv_nmos w={wd} l={lv}
xrvg vgs_ref vss vss rppd w=1u l={rflat/260*1u}
xg1 vss vgb vss vss sg13_lv_nmos w={wgi} l={lgi} ng={max(1,floor(wgi/wf+0.5))}
xmvlo var en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
cw_var var vss {2f+0.15f*4.5u/1u} ; wire load
cw_pv pv vss {2f+0.15f*(2u+2*wvp)/1u} ; wire load
cw_vgb vgb vss {2f+0.15f*(wvp+wd+wgi+1u)/1u} ; wire load

* cp_core: input mirror, PMOS diode, the main sources' gates and the replica sources
xmbn_cp cp cp vss vss sg13_lv_nmos w={wdn/28} l={lsrc} ng=1
xmbm_cp cvbp cp vss vss sg13_lv_nmos w={4*wdn/28} l={lsrc} ng=4
xmbp_cp cvbp cvbp vdd vdd sg13_lv_pmos w={4*wup/35} l={lsrc} ng=4
xmoffp_cp cvbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmoffn_cp cp en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmup_cp vdd cvbp vdd vdd sg13_lv_pmos w={wup} l={lsrc} ng=35 ; up switch open, xu at vdd
xmdn_cp vss cp vss vss sg13_lv_nmos w={wdn} l={lsrc} ng=28 ; down switch open, xd at vss
xmupr_cp xur cvbp vdd vdd sg13_lv_pmos w={5*wup/35} l={lsrc} ng=5
xmsupr_cp rep vss xur vdd sg13_lv_pmos w={wswp/7} l=0.13u
xmsdnr_cp rep vdd xdr vss sg13_lv_nmos w={wswn/7} l=0.13u
xmdnr_cp xdr cp vss vss sg13_lv_nmos w={4*wdn/28} l={lsrc} ng=4
erep rep vss vdd vss 0.33 ; cp_amp holds the replica node at vctrl, about 0.4 V
cw_cp cp vss {2e-15 + 0.15e-9*(wdn/28 + 4*wdn/28 + wdn + 0.5e-6)} ; wire load
cw_cvbp cvbp vss {2e-15 + 0.15e-9*(4*wup/35 + 4*wdn/28 + wup + 0.5e-6)} ; wire load
cw_xur xur vss {2e-15 + 0.15e-9*(6*wup/35)} ; wire load
cw_xdr xdr vss {2e-15 + 0.15e-9*(6*wdn/28)} ; wire load

* cp_amp: bias diode, tail and output-stage source, with the input stage on the tail
xmoffb_amp amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmb_amp amp amp vdd vdd sg13_lv_pmos w=4u l=1u
xmtail_amp cs amp vdd vdd sg13_lv_pmos w=4u l=1u
xm1_amp d1 rep cs cs sg13_lv_pmos w=10u l=1u ng=2
xm2_amp o1 rep cs cs sg13_lv_pmos w=10u l=1u ng=2
xm3_amp d1 d1 vss vss sg13_lv_nmos w=1u l=1u
xm4_amp o1 d1 vss vss sg13_lv_nmos w=1u l=1u
xm6_amp trim amp vdd vdd sg13_lv_pmos w=16u l=1u ng=2
etrim trim vss cp vss 1 ; cp_amp holds the trim node near the pump's mirror gate
cw_amp amp vss {2e-15 + 0.15e-9*(0.5e-6 + 4e-6 + 4e-6 + 16e-6)} ; wire load
cw_cs cs vss {2e-15 + 0.15e-9*(4e-6 + 20e-6)} ; wire load
.ends bias_loads

* The ammeters read every output current as positive.

* case a, steady supply and en rising at 1 ns
vsup_a vdd_a 0 {vdd}
vm_sup_a vdd_a vddb_a 0
ven_a en_a 0 pwl(0 0 1n 0 1.05n {vdd})
xbias_a en_a tail_a var_a cp_a amp_a vddb_a 0 bias
xload_a load_tail_a load_var_a load_cp_a load_amp_a en_a vdd_a 0 bias_loads
vm_tail_a load_tail_a tail_a 0
vm_var_a var_a load_var_a 0
vm_cp_a cp_a load_cp_a 0
vm_amp_a load_amp_a amp_a 0

* case b, supply ramped over 1 us with en tied to it
vsup_b vdd_b 0 pwl(0 0 1u {vdd})
xbias_b vdd_b tail_b var_b cp_b amp_b vdd_b 0 bias
xload_b load_tail_b load_var_b load_cp_b load_amp_b vdd_b vdd_b 0 bias_loads
vm_tail_b load_tail_b tail_b 0
vm_var_b var_b load_var_b 0
vm_cp_b cp_b load_cp_b 0
vm_amp_b load_amp_b amp_b 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vm_tail_a) i(vm_var_a) i(vm_cp_a) i(vm_amp_a) i(vm_tail_b) i(vm_var_b) i(vm_cp_b) i(vm_amp_b) i(vm_sup_a) v(vdd_a)
tran 10p 1.2u 0 10p

* settling of each output current
* A current has settled after the last sample that lies outside 2% of its value over the
* final 50 ns, and that sample is where time times the outside flag peaks. A case b
* current that settles before the ramp ends counts as 0.
let start_ns = 0
compose origins values 1.025e-9 1e-6
let k = 0
foreach case a b
  let origin = origins[k]
  let k = k + 1
  foreach output tail var cp amp
    let current = i(vm_{$output}_{$case})
    let final = -1
    meas tran final avg current from=1.15u to=1.2u
    if final <= 0
      echo "error: no $output current in case $case"
    else
      let outside = abs(current - final) gt 0.02*final
      let settle_ns = (vecmax(time*outside) - origin)*1e9
      if settle_ns < 0
        let settle_ns = 0
      end
      echo "settle_{$output}_{$case}_ns = $&settle_ns"
      let final_ua = final*1e6
      echo "i_{$output}_{$case}_ua = $&final_ua"
      if settle_ns > start_ns
        let start_ns = settle_ns
      end
    end
  end
end
echo "start_ns = $&start_ns"

* power of the bias block alone, from its own vdd pin, case a settled
let pwr = i(vm_sup_a)*v(vdd_a)
let p_bias = -1
meas tran p_bias avg pwr from=1.15u to=1.2u
if p_bias <= 0
  echo "error: no bias supply current"
else
  let p_bias_uw = p_bias*1e6
  echo "p_bias_uw = $&p_bias_uw"
end
.endc
.end
