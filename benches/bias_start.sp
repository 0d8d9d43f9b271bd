meteor-lock bias start-up: from en rising, and from a 1 us VDD ramp with en tied high
.include ../ip/bias.sp

* DC loads of the four outputs
.subckt bias_loads tail var cp amp en vdd vss

* tail mirror input, gate bias mirror and enable pull-up, as in vco_core
xtail tail tail vdd vdd sg13_lv_pmos w=4.8u l=0.3u
xtail_gate vss tail vdd vdd sg13_lv_pmos w=4.8u l=0.3u
xtail_off tail en vdd vdd sg13_lv_pmos w=1u l=0.13u

* varactor bias mirror, as in vco_core
xvar var var vss vss sg13_lv_nmos w=2u l=2u ng=2
xvar_gate vdd var vss vss sg13_lv_nmos w=2u l=2u ng=2

* pump and amplifier inputs, as in the VCO block bench
xcp cp cp vss vss sg13_lv_nmos w=2u l=1u
xamp amp amp vdd vdd sg13_lv_pmos w=4u l=1u
.ends bias_loads

* The ammeters read every output current as positive.

* case a, steady supply and en rising at 1 ns
vsup_a vdd_a 0 {vdd}
ven_a en_a 0 pwl(0 0 1n 0 1.05n {vdd})
xbias_a en_a tail_a var_a cp_a amp_a vdd_a 0 bias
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
save i(vm_tail_a) i(vm_var_a) i(vm_cp_a) i(vm_amp_a) i(vm_tail_b) i(vm_var_b) i(vm_cp_b) i(vm_amp_b)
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
.endc
.end
