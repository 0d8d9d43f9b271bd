pfd_pump: pump current against frequency offset and charge against phase error, pfd into cp_core
.include ../ip/pfd.sp
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp

.param tref=769.23p tstart=1n
.param tfb=769.23p fbdelay=0
.csparam vddc={vdd}
.csparam trefc={tref}
.csparam tstartc={tstart}

* supplies and enable
* The pump and its replica amplifier are enabled from the start, so the operating point
* settles the trim loop, which would otherwise take over 40 ns. Only the detector sees en rise.
vpfd vdd_pfd 0 {vdd}
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
venp en_pump 0 {vdd}

* ref and fb through 50 ohm, fb period and delay set per run
vref refs 0 pulse(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
rref refs ref 50
vfb fbs 0 pulse(0 {vdd} {tstart+fbdelay} 50p 50p {tfb/2-50p} {tfb})
rfb fbs fb 50

xpfd ref fb en up upb dn dnb hold vdd_pfd 0 pfd

* pump and replica amplifier, biased as in the loop
cw_up up 0 7f ; wire load
cw_upb upb 0 7f ; wire load
cw_dn dn 0 4.6f ; wire load
cw_dnb dnb 0 4.6f ; wire load
iibcp 0 ib_cp 20u
iibamp ib_amp 0 10u
xcore vctrl rep trim up upb dn dnb en_pump ib_cp vdd 0 cp_core
xamp rep vctrl trim en_pump ib_amp vdd 0 cp_amp

* control node held in the lock window, its source reads the pump current
vvc vctrl 0 0.40

.control
set num_threads=1
option method=gear reltol=1e-4
save i(vvc) v(ref) v(upb) v(dn) v(xpfd.rst)
let vh = vddc/2
let t0 = tstartc + 6*trefc
let bad = 0

* frequency offsets, averaged over whole beats of the phase error
* Results go through shell variables, because every vector made in a transient plot is
* lost when the plot is destroyed before the next run. The 2% runs take one beat (50
* cycles), the others two.
let offsets = vector(6)
let offsets[0] = -0.10
let offsets[1] = -0.05
let offsets[2] = -0.02
let offsets[3] = 0.02
let offsets[4] = 0.05
let offsets[5] = 0.10
let cycles = vector(6)
let cycles[0] = 20
let cycles[1] = 40
let cycles[2] = 50
let cycles[3] = 50
let cycles[4] = 40
let cycles[5] = 20
let k = 0
foreach name i_m10pct_ua i_m5pct_ua i_m2pct_ua i_p2pct_ua i_p5pct_ua i_p10pct_ua
  let period = trefc/(1 + offsets[k])
  let t1 = t0 + cycles[k]*trefc
  alterparam tfb = $&period
  reset
  tran 1p $&t1 0 2p
  let iavg = -999
  meas tran iavg avg i(vvc) from=$&t0 to=$&t1 >> meas.log
  set found = "$&iavg"
  setplot const
  destroy all
  let value = $found
  if value = -999
    let bad = bad + 1
  end
  let value = value*1e6
  let $name = value
  let k = k + 1
end

* static phase errors, fb late is positive
alterparam tfb = $&trefc
let delays = vector(7)
let delays[0] = -100e-12
let delays[1] = -20e-12
let delays[2] = -5e-12
let delays[3] = 0
let delays[4] = 5e-12
let delays[5] = 20e-12
let delays[6] = 100e-12
let k = 0
foreach name q_m100ps_fc q_m20ps_fc q_m5ps_fc q_0ps_fc q_p5ps_fc q_p20ps_fc q_p100ps_fc
  let delay = delays[k]
  let t1 = t0 + 8*trefc
  alterparam fbdelay = $&delay
  reset
  tran 1p $&t1 0 2p
  let iavg = -999
  meas tran iavg avg i(vvc) from=$&t0 to=$&t1 >> meas.log
  set found = "$&iavg"

  * in phase: switch edge skew and re-arm after the pair
  if k = 3
    let skew = 0
    let rearm = 0
    let c = 7
    while c < 9
      let tc = tstartc + c*trefc - 100p
      let tin = -999
      let ubf = -999
      let ubr = -999
      let dr = -999
      let df = -999
      let rf = -999
      meas tran tin when v(ref)=$&vh rise=1 td=$&tc >> meas.log
      meas tran ubf when v(upb)=$&vh fall=1 td=$&tc >> meas.log
      meas tran ubr when v(upb)=$&vh rise=1 td=$&tc >> meas.log
      meas tran dr when v(dn)=$&vh rise=1 td=$&tc >> meas.log
      meas tran df when v(dn)=$&vh fall=1 td=$&tc >> meas.log
      meas tran rf when v(xpfd.rst)=$&vh fall=1 td=$&tc >> meas.log
      if tin = -999 | ubf = -999 | ubr = -999 | dr = -999 | df = -999 | rf = -999
        let skew = -999
      else
        let s1 = abs(ubf - dr)*1e12
        let s2 = abs(ubr - df)*1e12
        if s1 > skew
          let skew = s1
        end
        if s2 > skew
          let skew = s2
        end
        let r = (rf - tin)*1e12
        if r > rearm
          let rearm = r
        end
      end
      let c = c + 1
    end
    set skew_found = "$&skew"
    set rearm_found = "$&rearm"
  end

  setplot const
  destroy all
  let value = $found
  if value = -999
    let bad = bad + 1
  end
  let value = value*trefc*1e15
  let $name = value
  let k = k + 1
end
let value = $skew_found
if value < 0
  let bad = bad + 1
end

if bad > 0
  echo "pfd_pump: $&bad measures lost their target"
  quit 1
end
echo "i_m10pct_ua = $&i_m10pct_ua"
echo "i_m5pct_ua = $&i_m5pct_ua"
echo "i_m2pct_ua = $&i_m2pct_ua"
echo "i_p2pct_ua = $&i_p2pct_ua"
echo "i_p5pct_ua = $&i_p5pct_ua"
echo "i_p10pct_ua = $&i_p10pct_ua"
echo "q_m100ps_fc = $&q_m100ps_fc"
echo "q_m20ps_fc = $&q_m20ps_fc"
echo "q_m5ps_fc = $&q_m5ps_fc"
echo "q_0ps_fc = $&q_0ps_fc"
echo "q_p5ps_fc = $&q_p5ps_fc"
echo "q_p20ps_fc = $&q_p20ps_fc"
echo "q_p100ps_fc = $&q_p100ps_fc"
echo "switch_skew_ps = $skew_found"
echo "rearm_ps = $rearm_found"
.endc
.end
