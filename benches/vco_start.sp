meteor-lock VCO start-up: bias and core from en rising, with the loop's tank loads; once with the tank noise, once started by the core's own kick alone
.include ../ip/bias.sp
.include ../ip/vco_core.sp
.include ../ip/vco_ctrl.sp
.include ../ip/vco.sp
.include ../ip/tank_inductor.sp
.include ../ip/amp_det.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp
.include lib/ctrl_hold.sp

* blocks under test
xbias en ib_tail ib_var ib_cp ib_amp vdd 0 bias
xvco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd 0 vco
xtank out_p out_n tank_inductor

* the loop's tank loads, as in ip/meteor_lock.sp and benches/lib/loop_rig.sp: the amplitude
* detector, both divider buffers (enabled by the detector, out_p's into the 4 fF clock wire
* and div2), the top-level 10 fF wires and the LO loads on their own supply
xamp_det out_p out_n en alive vdd 0 amp_det
cw_alive alive 0 8f
xdiv_buf_p out_p clk alive vdd 0 div_buf
xdiv_buf_n out_n clk_dummy alive vdd 0 div_buf
xdiv2 clk alive fb fbb vdd 0 div2
cw_clk clk 0 4f
cw_fb fb 0 5f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load
xnoise out_p out_n tank_noise

* pump and amplifier bias inputs
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u

* supplies and pins
* hold falls 3.5 ns after en, the earliest the detector could release it, so the start
* rests on the core's own start window.
vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vhold hold 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vpar_vdd par_vdd 0 {vdd}

* control node held at ground through the loop filter's R1, with the drawn C2
vctrl_src ctrl_src 0 0
xhold ctrl_src vctrl 0 ctrl_hold

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(out_p) v(out_n) v(alive) v(xvco.xctrl.bypass) v(par_vdd)
tran 5p 50n 0 5p
write vco_start.raw v(en) v(out_p) v(out_n)
let vh = v(par_vdd)[0]/2
let t_alive = -1
meas tran t_alive when v(alive)=$&vh rise=1
let t_rel = -1
meas tran t_rel when v(xvco.xctrl.bypass)=$&vh fall=1
if t_alive < 0
  echo "error: the amplitude detector never released"
else
  let t_alive_ns = t_alive*1e9 - 1
  echo "alive_ns = $&t_alive_ns"
end
* the bypass may outlast the run; that is only reported
if t_rel > 0
  let t_rel_ns = t_rel*1e9 - 1
  echo "release_ns = $&t_rel_ns"
end

* same run without the tank noise: the core's kick alone
* The sentinels are set before the measures because a failed meas keeps its old value.
alter @i.xnoise.inoise[trrandom] = [ 2 5e-12 0 0 0 ]
tran 5p 50n 0 5p
let vd = abs(v(out_p) - v(out_n))
let quiet_peak = -1
meas tran quiet_peak max vd from=45n to=50n
if quiet_peak < 0
  echo "error: no quiet amplitude measured"
else
  let quiet_amp_mv = quiet_peak*1000
  echo "quiet_amp_mv = $&quiet_amp_mv"
  let v90 = 0.9*quiet_peak
  let tq = -1
  meas tran tq when vd=$&v90 rise=1 from=1n
  if tq < 0
    echo "error: the quiet run never reached 90% of its final amplitude"
  else
    let quiet_start_ns = tq*1e9 - 1
    echo "quiet_start_ns = $&quiet_start_ns"
  end
end
.endc
.end
