cp_block: charge pump up and down currents across the lock window
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp

* search variables
.param wup=179.5u wdn=25.5u wswp=31.3u wswn=14.6u lsrc=0.42u

.csparam vddc={vdd}

* supply, enable and bias stand-ins
vsup vdd 0 {vdd}
ven en 0 {vdd}
iibcp 0 ib_cp 20u
iibamp ib_amp 0 10u

* control node forced by the bench
vvc vctrl 0 0.4

* switch states, changed between operating points
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* Hold fixture. After the idle operating point has settled the amplifier, the replica node is
* held at vctrl and the trim gate at its idle value from sources of their own, so that up alone
* and down alone can be read as plain operating points. Otherwise the replica node would run to
* a rail and the amplifier would move the trim gate.
vrepf repf 0 0.4
vtrimf trimf 0 0.5
vhold hold 0 0
srep rep repf hold 0 swhold
strim trim trimf hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1m roff=1e15

xcore vctrl rep trim up upb dn dnb en ib_cp vdd 0 cp_core wup={wup} wdn={wdn} wswp={wswp} wswn={wswn} lsrc={lsrc}
* loop-gain injection at the amplifier input, zero at DC (as in cp_stability)
vinj ampin rep dc 0 ac 0
iinj 0 ampin dc 0 ac 0
vsense ampin ampgate dc 0
xamp ampgate vctrl trim en ib_amp vdd 0 cp_amp

.control
set num_threads=1
save i(vvc) i(vsup) v(trim) v(rep) v(ampin) i(vinj) i(vsense)
let iup = 0
let idn = 0
let idle = 0
let isup = 0
let vtrim = 0
let p_cp_mw = 0
let trim_mid_v = 0
let idle_at0_ua = 0
let trim_at0_v = 0
let iup_at0_ua = 0
let inet_at0_ua = 0
let iup_top_ua = 0
let idn_bottom_ua = 0
let mm = 0
let pmmin = 1000

* idle operating point, then up alone and down alone with the hold fixture closed
let vlo = 0.25
let vhi = vddc - 0.58
let scales = vector(3)
let scales[0] = 1
let scales[1] = 0.75
let scales[2] = 1.25
let mism = vector(3)
let icpmid = vector(3)
let pass = 0
while pass < 3
  let sc = scales[pass]
  let icp = 20u*sc
  let iamp = 10u*sc
  alter iibcp dc = $&icp
  alter iibamp dc = $&iamp
  let worst = 0
  let k = 0
  while k < 5
    let vc = vlo + (vhi - vlo)*k/4
    alter vvc dc = $&vc
    alter vrepf dc = $&vc
    alter vhold dc = 0
    op
    let idle = i(vvc)
    let isup = i(vsup)
    let vtrim = v(trim)
    if pass = 0
      alter vinj acmag = 1
      alter iinj acmag = 0
      ac dec 20 10k 10G
      let tv = -v(rep)/v(ampin)
      set vplot = $curplot
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 10k 10G
      let ti = i(vinj)/i(vsense)
      let tvv = {$vplot}.tv
      let loopmag = mag((tvv*ti - 1)/(tvv + ti + 2))
      let loopph = 180/pi*cph((tvv*ti - 1)/(tvv + ti + 2))
      let fu = -1
      let phu = -999
      meas ac fu when loopmag=1 fall=1 >> meas.log
      if fu > 0
        meas ac phu find loopph at=$&fu >> meas.log
      end
      if phu = -999
        let pmmin = -999
      else
        if 180 + phu < pmmin
          let pmmin = 180 + phu
        end
      end
    end
    alter vtrimf dc = $&vtrim
    alter vhold dc = 1
    alter vup dc = $&vddc
    alter vupb dc = 0
    op
    let iup = i(vvc) - idle
    alter vup dc = 0
    alter vupb dc = $&vddc
    alter vdn dc = $&vddc
    alter vdnb dc = 0
    op
    let idn = idle - i(vvc)
    alter vdn dc = 0
    alter vdnb dc = $&vddc
    let mm = 200*abs(iup - idn)/(iup + idn)
    echo "point $&sc $&vc iup $&iup idn $&idn mismatch $&mm trim $&vtrim idle $&idle" >> meas.log
    if mm > worst
      let worst = mm
    end
    if k = 2
      let icpmid[pass] = iup*1e6
      if pass = 0
        let p_cp_mw = -isup*vddc*1e3
        let trim_mid_v = vtrim
      end
    end
    let k = k + 1
  end
  let mism[pass] = worst
  let pass = pass + 1
end
alter iibcp dc = 20u
alter iibamp dc = 10u

* vctrl at ground: the amplifier sits on its rail, the up current must be there, and up must
* win with both on
alter vvc dc = 0
alter vrepf dc = 0
alter vhold dc = 0
op
let idle_at0_ua = i(vvc)*1e6
let trim_at0_v = v(trim)
alter vtrimf dc = $&trim_at0_v
alter vhold dc = 1
alter vup dc = $&vddc
alter vupb dc = 0
op
let iup_at0_ua = i(vvc)*1e6
alter vdn dc = $&vddc
alter vdnb dc = 0
op
let inet_at0_ua = i(vvc)*1e6
alter vdn dc = 0
alter vdnb dc = $&vddc

* ends of the compliance range
let vc = vddc - 0.25
alter vvc dc = $&vc
alter vrepf dc = $&vc
op
let iup_top_ua = i(vvc)*1e6
alter vup dc = 0
alter vupb dc = $&vddc
alter vvc dc = 0.2
alter vrepf dc = 0.2
alter vhold dc = 0
op
let idle = i(vvc)
let vtrim = v(trim)
alter vtrimf dc = $&vtrim
alter vhold dc = 1
alter vdn dc = $&vddc
alter vdnb dc = 0
op
let idn_bottom_ua = (idle - i(vvc))*1e6

* figures
let icp_ua = icpmid[0]
let mismatch_pct = mism[0]
let mismatch_lo_bias_pct = mism[1]
let mismatch_hi_bias_pct = mism[2]
let icp_lo_bias_ua = icpmid[1]
let icp_hi_bias_ua = icpmid[2]
let pm_window_deg = pmmin
if pmmin < -900
  echo "cp_block: a loop-gain run lost its unity-gain crossing"
  quit 1
end
echo "icp_ua = $&icp_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "iup_at0_ua = $&iup_at0_ua"
echo "p_cp_mw = $&p_cp_mw"
echo "inet_at0_ua = $&inet_at0_ua"
echo "idle_at0_ua = $&idle_at0_ua"
echo "trim_at0_v = $&trim_at0_v"
echo "trim_mid_v = $&trim_mid_v"
echo "iup_top_ua = $&iup_top_ua"
echo "idn_bottom_ua = $&idn_bottom_ua"
echo "pm_window_deg = $&pm_window_deg"
echo "icp_lo_bias_ua = $&icp_lo_bias_ua"
echo "icp_hi_bias_ua = $&icp_hi_bias_ua"
echo "mismatch_lo_bias_pct = $&mismatch_lo_bias_pct"
echo "mismatch_hi_bias_pct = $&mismatch_hi_bias_pct"
.endc
.end
