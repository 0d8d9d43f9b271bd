amp_det: release amplitude on a growing tank swing, and no release on a common-mode step alone
.include ../ip/amp_det.sp

* tank stand-in, common mode 0.55 V, differential amplitude rising 20 mV a ns from 5 ns
.param vcm=0.55 f0=2.6g slope=20e6
.csparam vddc={vdd}
.csparam slopec={slope}
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
bamp amp 0 v={max(0, slope*(time-5n))}
btank_p tp 0 v={vcm}+0.5*v(amp)*sin(2*pi*f0*time)
btank_n tn 0 v={vcm}-0.5*v(amp)*sin(2*pi*f0*time)
rtank_p tp out_p 150
rtank_n tn out_n 150
xdet out_p out_n en alive vdd 0 amp_det
cw_alive alive 0 5f

* quiet tank whose common mode rises 0.55 V in 3 ns at 20 ns, which must never release
vq_p q_p 0 pwl(0 0 20n 0 23n {vcm})
vq_n q_n 0 pwl(0 0 20n 0 23n {vcm})
xquiet q_p q_n en alive_quiet vdd 0 amp_det
cw_quiet alive_quiet 0 5f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(alive) v(alive_quiet) i(vsup)
tran 2p 40n 0 2p
let vh = 0.5*vddc
let t_alive = -1
meas tran t_alive when v(alive)=$&vh rise=1
let quiet_max = -1
meas tran quiet_max max v(alive_quiet) from=2n to=40n
if t_alive < 0 | quiet_max < 0
  echo "amp_det: a measure lost its target"
  quit 1
end
let release_amp_mv = slopec*(t_alive - 5n)*1e3
let quiet_alive = quiet_max gt vh
let i_det = -1
meas tran i_det avg i(vsup) from=30n to=40n
if i_det >= 0
  echo "amp_det: no supply current measured"
  quit 1
end
* two detectors share the supply
let p_det_uw = -i_det*vddc*0.5e6
echo "release_amp_mv = $&release_amp_mv"
echo "quiet_alive = $&quiet_alive"
echo "p_det_uw = $&p_det_uw"
.endc
.end
