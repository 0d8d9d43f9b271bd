cp_stability: replica amplifier loop gain by double injection at the amplifier input
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp

.csparam vddc={vdd}

* supply, enable and bias stand-ins
vsup vdd 0 {vdd}
ven en 0 {vdd}
iibcp 0 ib_cp 20u
iibamp ib_amp 0 10u

* pump idle, control node forced by the bench
vvc vctrl 0 0.4
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* The loop runs amplifier input -> trim -> down source -> replica node and is cut between the
* replica node and the amplifier input. vinj injects in series, iinj in shunt, vsense reads the
* current into the amplifier input. Both are zero at DC, so the operating point is the closed loop.
xcore vctrl rep trim up upb dn dnb en ib_cp vdd 0 cp_core
vinj ampin rep dc 0 ac 0
iinj 0 ampin dc 0 ac 0
vsense ampin ampgate dc 0
xamp ampgate vctrl trim en ib_amp vdd 0 cp_amp

.control
set num_threads=1
save v(rep) v(ampin) i(vinj) i(vsense)
let bad = 0
let pm_deg = 1000
let ugf_mhz = 0
let gain_db = 0

* lock window at nominal bias, then at 0.75x and 1.25x
let vlo = 0.25
let vhi = vddc - 0.58
let scales = vector(3)
let scales[0] = 1
let scales[1] = 0.75
let scales[2] = 1.25
let n = 0
while n < 15
  let sc = scales[floor(n/5)]
  let icp = 20u*sc
  let iamp = 10u*sc
  alter iibcp dc = $&icp
  alter iibamp dc = $&iamp
  let vc = vlo + (vhi - vlo)*(n - 5*floor(n/5))/4
  alter vvc dc = $&vc

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1k 20G
  let tv = -v(rep)/v(ampin)
  set vplot = $curplot

  * current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 20G
  let ti = i(vinj)/i(vsense)
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  let fu = -1
  let phu = -999
  meas ac fu when loopmag=1 fall=1 >> meas.log
  if fu > 0
    meas ac phu find loopph at=$&fu >> meas.log
  end
  * A loop that is positive at DC, or has no gain to cross, has no margin at all.
  * Both are scored as 0 deg so that the row fails on its figure, not on a lost measure.
  let ph0 = loopph[0]
  let g0 = 20*log10(loopmag[0])
  if abs(ph0) > 90 | loopmag[0] < 1
    echo "point $&sc $&vc no margin: dc gain $&g0 dB, dc phase $&ph0 deg" >> meas.log
    if 0 < pm_deg
      let pm_deg = 0
      let ugf_mhz = 0
      let gain_db = g0
    end
  else
  if fu < 0 | phu = -999
    let bad = bad + 1
  else
    let pm = 180 + phu
    echo "point $&sc $&vc ugf $&fu pm $&pm dc gain $&g0 dB" >> meas.log
    if pm < pm_deg
      let pm_deg = pm
      let ugf_mhz = fu/1e6
      let gain_db = g0
    end
  end
  end
  let n = n + 1
end

if bad > 0
  echo "cp_stability: $&bad points lost the unity-gain crossing"
  quit 1
end
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&gain_db"
.endc
.end
