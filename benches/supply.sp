meteor_lock supply: whole IP locked, then a 50 mV 10 MHz square on VDD
.include ../ip/ref_buf.sp
.include ../ip/amp_det.sp
.include ../ip/pfd.sp
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp
.include ../ip/loop_filter.sp
.include ../ip/precharge.sp
.include ../ip/bias.sp
.include ../ip/vco_core.sp
.include ../ip/vco_ctrl.sp
.include ../ip/vco.sp
.include ../ip/tank_inductor.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include ../ip/meteor_lock.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp

* square from 170 ns: +25 mV, then -25 mV at 220 ns, 200 ps edges
* The loop at slow settles within 0.01% over 40 ns only from about 160 ns.
vdd_ip vdd 0 pwl(0 {vdd} 170n {vdd} 170.2n {vdd+0.025} 220n {vdd+0.025} 220.2n {vdd-0.025} 260n {vdd-0.025})
.include lib/loop_rig.sp

.control
set num_threads=1
save v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vdd)
tran 5p 260n 0 2p
write supply.raw v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vdd)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc
.end
