meteor_lock loop: whole IP from en rising with vctrl at ground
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

vdd_ip vdd 0 {vdd}
.include lib/loop_rig.sp

* The run ends at 300 ns: on mismatch sample 3 the ripple of each reference cycle still falls
* from 2.8 to 2.6 mV between 210 and 250 ns, so a 250 ns run reads the loop still settling.
.control
set num_threads=1
save v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vctrl_test) v(vdd) i(vdd_ip) v(xdut.hold)
tran 5p 300n 0 2p
write loop.raw v(out_p) v(out_n) v(en) v(xdut.vctrl) v(vctrl_test) v(vdd) i(vdd_ip) v(xdut.hold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc
.end
