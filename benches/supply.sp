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

* square from 200 ns: +25 mV, then -25 mV at 250 ns, 200 ps edges
vdd_ip vdd 0 pwl(0 {vdd} 200n {vdd} 200.2n {vdd+0.025} 250n {vdd+0.025} 250.2n {vdd-0.025} 300n {vdd-0.025})
.include lib/loop_rig.sp

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vdd)
tran 5p 300n 0 5p
write supply.raw v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vdd)
let points = length(time)
echo "tran_points = $&points"
rusage totaltime
.endc
.end
