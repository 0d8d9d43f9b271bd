meteor-lock VCO start-up: bias and core from en rising, started by tank noise only
.include ../ip/bias.sp
.include ../ip/vco_core.sp
.include ../ip/tank_inductor.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp

* blocks under test
xbias en ib_tail ib_var ib_cp ib_amp vdd 0 bias
xvco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd 0 vco_core
xtank out_p out_n tank_inductor
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load
xnoise out_p out_n tank_noise

* pump and amplifier bias inputs
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u

* supplies and pins
* hold falls 3.5 ns after en, the earliest the detector can release it, so the start
* rests on the core's own start window.
vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vhold hold 0 pwl(0 {vdd} 4.5n {vdd} 4.55n 0)
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}

* control node held at ground through the loop filter's R1 and drawn C2
vctrl_src ctrl_src 0 0
rfilter ctrl_src vctrl 1k
cfilter vctrl 0 0.3p

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(out_p) v(out_n)
tran 5p 50n 0 5p
write vco_start.raw v(en) v(out_p) v(out_n)

* same run without the tank noise
* The sentinel is set before the measure because a failed meas keeps its old value.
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
end
.endc
.end
