pfd_pump: pump current against frequency offset, charge against phase error, switch timing and re-arm, pfd into cp_core
.include ../ip/pfd.sp
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp

.param tref=769.23p tstart=1n
.param tfb=769.23p fbdelay=0
.param close=0 tclose=150p kclose=8
.csparam vddc={vdd}
.csparam trefc={tref}
.csparam tstartc={tstart}
.csparam tclosec={tclose}
.csparam kclosec={kclose}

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
vfb fbs fbc pulse(0 {vdd} {tstart+fbdelay} 50p 50p {tfb/2-50p} {tfb})
rfb fbs fb 50

* re-arm case
* With close=1 this source moves fb edge kclose to tclose before the next ref edge and removes
* the fb edge after it, so that ref edge comes tclose after the later edge of a pair.
vclose fbc 0 pwl(0 0
+ {tstart+kclose*tref} 0 {tstart+kclose*tref+50p} {-close*vdd}
+ {tstart+(kclose+0.5)*tref} {-close*vdd} {tstart+(kclose+0.5)*tref+50p} 0
+ {tstart+(kclose+1)*tref-tclose} 0 {tstart+(kclose+1)*tref-tclose+50p} {close*vdd}
+ {tstart+(kclose+1)*tref} {close*vdd} {tstart+(kclose+1)*tref+50p} 0)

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
save i(vvc) i(vpfd) v(ref) v(up) v(upb) v(dn) v(dnb) v(xpfd.rst_b)
let vh = vddc/2
let icp_fc_ps = 0.7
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

* pump current in the direction that pulls in, positive when right
let up_m10pct_ua = i_m10pct_ua
let up_m5pct_ua = i_m5pct_ua
let up_m2pct_ua = i_m2pct_ua
let dn_p2pct_ua = -i_p2pct_ua
let dn_p5pct_ua = -i_p5pct_ua
let dn_p10pct_ua = -i_p10pct_ua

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
let charges = vector(7)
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

  * in phase: switch edges, pulse widths, rails, reset release and detector power
  * Each edge is searched after the one before it, because at slow the switch pulse of
  * one cycle can end after the next reference edge.
  if k = 3
    let skew = 0
    let wup = 0
    let wdn = 0
    let rail = 0
    let release = 0
    let latency = 0
    let c = 7
    while c < 9
      let tc = tstartc + c*trefc - 100p
      let tin = -999
      let ubf = -999
      let ubr = -999
      let dr = -999
      let df = -999
      let rr = -999
      meas tran tin when v(ref)=$&vh rise=1 td=$&tc >> meas.log
      meas tran ubf when v(upb)=$&vh fall=1 td=$&tin >> meas.log
      meas tran ubr when v(upb)=$&vh rise=1 td=$&ubf >> meas.log
      meas tran dr when v(dn)=$&vh rise=1 td=$&tin >> meas.log
      meas tran df when v(dn)=$&vh fall=1 td=$&dr >> meas.log
      meas tran rr when v(xpfd.rst_b)=$&vh rise=1 td=$&tin >> meas.log
      if tin = -999 | ubf = -999 | ubr = -999 | dr = -999 | df = -999 | rr = -999
        let skew = -999
      else
        let ub_low = 999
        let dn_high = -999
        let up_high = -999
        let dnb_low = 999
        let tp1 = dr
        if ubf < dr
          let tp1 = ubf
        end
        let tp2 = df
        if ubr > df
          let tp2 = ubr
        end
        meas tran ub_low min v(upb) from=$&tp1 to=$&tp2 >> meas.log
        meas tran dn_high max v(dn) from=$&tp1 to=$&tp2 >> meas.log
        meas tran up_high max v(up) from=$&tp1 to=$&tp2 >> meas.log
        meas tran dnb_low min v(dnb) from=$&tp1 to=$&tp2 >> meas.log
        let misses = vector(4)
        let misses[0] = ub_low
        let misses[1] = vddc - dn_high
        let misses[2] = vddc - up_high
        let misses[3] = dnb_low
        let miss = vecmax(misses)*1e3
        if miss > rail
          let rail = miss
        end
        let s1 = abs(ubf - dr)*1e12
        let s2 = abs(ubr - df)*1e12
        if s1 > skew
          let skew = s1
        end
        if s2 > skew
          let skew = s2
        end
        let w1 = (ubr - ubf)*1e12
        let w2 = (df - dr)*1e12
        if w1 > wup
          let wup = w1
        end
        if w2 > wdn
          let wdn = w2
        end
        let r = (rr - tin)*1e12
        if r > release
          let release = r
        end
        let latency = (ubf - tin)*1e12
      end
      let c = c + 1
    end
    let p0 = tstartc + 5*trefc
    let p1 = tstartc + 9*trefc
    let ipfd = -999
    meas tran ipfd avg i(vpfd) from=$&p0 to=$&p1 >> meas.log
    if ipfd = -999
      let skew = -999
    end
    let power = -ipfd*vddc*1e3
    set skew_found = "$&skew"
    set wup_found = "$&wup"
    set wdn_found = "$&wdn"
    set rail_found = "$&rail"
    set release_found = "$&release"
    set latency_found = "$&latency"
    set power_found = "$&power"
  end

  setplot const
  destroy all
  let value = $found
  if value = -999
    let bad = bad + 1
  end
  let value = value*trefc*1e15
  let $name = value
  let charges[k] = value
  let k = k + 1
end
let value = $skew_found
if value < 0
  let bad = bad + 1
end

* charge against phase error: smallest slope between neighbours, as a share of Icp
let q_gain_min = 999
let k = 0
while k < 6
  let slope = (charges[k+1] - charges[k])/((delays[k+1] - delays[k])*1e12)/icp_fc_ps
  if slope < q_gain_min
    let q_gain_min = slope
  end
  let k = k + 1
end
let q_zero_inside = 0
if charges[0] < 0 & charges[6] > 0
  let q_zero_inside = 1
end

* re-arm: ref edge kclose+1 comes tclose after the moved fb edge
* If it is caught at once, the up switch turns on one latency after it and stays on until
* the fb edge a period later. The loss is how much later than that it turns on, and a whole
* period when the edge is lost.
alterparam fbdelay = 0
alterparam close = 1
reset
let t1 = tstartc + (kclosec + 4)*trefc
tran 1p $&t1 0 2p
let lat = $latency_found
let tedge = tstartc + (kclosec + 1)*trefc
let twant = tedge + lat*1e-12
let tmid = tedge + trefc/2 + lat*1e-12
let tfirst = tstartc + kclosec*trefc + lat*1e-12 + 20p
let ub_mid = -999
let ubr1 = -999
meas tran ub_mid find v(upb) at=$&tmid >> meas.log
meas tran ubr1 when v(upb)=$&vh rise=1 td=$&tfirst >> meas.log
if ub_mid = -999 | ubr1 = -999
  let bad = bad + 1
  let rearm_loss = -999
else
  if ub_mid > vh
    let rearm_loss = trefc*1e12
  else
    if ubr1 > tmid
      let rearm_loss = 0
    else
      let ubf2 = -999
      meas tran ubf2 when v(upb)=$&vh fall=1 td=$&ubr1 >> meas.log
      if ubf2 = -999
        let bad = bad + 1
        let rearm_loss = -999
      else
        let rearm_loss = (ubf2 - twant)*1e12
        if rearm_loss < 0
          let rearm_loss = 0
        end
      end
    end
  end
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
echo "up_m10pct_ua = $&up_m10pct_ua"
echo "up_m5pct_ua = $&up_m5pct_ua"
echo "up_m2pct_ua = $&up_m2pct_ua"
echo "dn_p2pct_ua = $&dn_p2pct_ua"
echo "dn_p5pct_ua = $&dn_p5pct_ua"
echo "dn_p10pct_ua = $&dn_p10pct_ua"
echo "q_m100ps_fc = $&q_m100ps_fc"
echo "q_m20ps_fc = $&q_m20ps_fc"
echo "q_m5ps_fc = $&q_m5ps_fc"
echo "q_0ps_fc = $&q_0ps_fc"
echo "q_p5ps_fc = $&q_p5ps_fc"
echo "q_p20ps_fc = $&q_p20ps_fc"
echo "q_p100ps_fc = $&q_p100ps_fc"
echo "q_gain_min = $&q_gain_min"
echo "q_zero_inside = $&q_zero_inside"
echo "skew_ps = $skew_found"
echo "up_pulse_ps = $wup_found"
echo "dn_pulse_ps = $wdn_found"
echo "rail_miss_mv = $rail_found"
echo "reset_release_ps = $release_found"
echo "rearm_loss_ps = $&rearm_loss"
echo "p_pfd_mw = $power_found"
.endc
.end
