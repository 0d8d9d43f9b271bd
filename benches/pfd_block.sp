pfd_block: reset pulse, complement skew and start hold of the pfd on the pump's switches
.include ../ip/pfd.sp
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp

.param tref=769.23p tstart=0.2n
.param fbdelay=0
.csparam vddc={vdd}
.csparam trefc={tref}
.csparam tstartc={tstart}

* supplies, the pfd on its own
vpfd vdd_pfd 0 {vdd}
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* ref from 0, fb in phase from the fifth ref edge on, both through 50 ohm
vref refs 0 pulse(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
rref refs ref 50
vfb fbs 0 pulse(0 {vdd} {tstart+4*tref+fbdelay} 50p 50p {tref/2-50p} {tref})
rfb fbs fb 50

xpfd ref fb en up upb dn dnb hold vdd_pfd 0 pfd

* pump as the load, biased as in the loop
cw_up up 0 7f ; wire load
cw_upb upb 0 7f ; wire load
cw_dn dn 0 4.6f ; wire load
cw_dnb dnb 0 4.6f ; wire load
iibcp 0 ib_cp 20u
iibamp ib_amp 0 10u
vvc vctrl 0 0.45
xcore vctrl rep trim up upb dn dnb en ib_cp vdd 0 cp_core
xamp rep vctrl trim en ib_amp vdd 0 cp_amp

.control
set num_threads=1
option method=gear reltol=1e-4
save v(up) v(upb) v(dn) v(dnb) v(hold) i(vpfd)
let vh = vddc/2
let t_fb1 = tstartc + 4*trefc
let t_fb2 = tstartc + 5*trefc
let bad = 0
let release_ok = 0
let reset_ps = 0
let skew_ps = 0
let p_pfd_mw = 0
let late_100ps_ps = 0

tran 1p 12n 0 2p

* start hold: up and dn low until the second fb edge, hold falls after it
let up_early = -999
let dn_early = -999
let hold_mid = -999
let hold_after = -999
let tlim = t_fb2 + 20p
let tmid = t_fb1 + trefc/2
let tafter = t_fb2 + 400p
meas tran up_early max v(up) from=0 to=$&tlim >> meas.log
meas tran dn_early max v(dn) from=0 to=$&tlim >> meas.log
meas tran hold_mid find v(hold) at=$&tmid >> meas.log
meas tran hold_after find v(hold) at=$&tafter >> meas.log

* pulses after the release: the eighth pair after the second fb edge must be there
let up_late = -999
let dn_late = -999
meas tran up_late when v(up)=$&vh rise=8 td=$&t_fb2 >> meas.log
meas tran dn_late when v(dn)=$&vh rise=8 td=$&t_fb2 >> meas.log
if up_early = -999 | dn_early = -999 | hold_mid = -999 | hold_after = -999
  let bad = bad + 1
end
let release_ok = 1
if up_early > 0.2*vddc | dn_early > 0.2*vddc | hold_mid < 0.8*vddc | hold_after > 0.2*vddc
  let release_ok = 0
end
if up_late = -999 | dn_late = -999
  let release_ok = 0
end

* reset pulse and complement skew on two cycles of the in-phase run
let c = 9
while c < 11
  let t0 = tstartc + c*trefc - 100p
  let ur = -999
  let uf = -999
  let dr = -999
  let df = -999
  let ubf = -999
  let ubr = -999
  let dbf = -999
  let dbr = -999
  meas tran ur when v(up)=$&vh rise=1 td=$&t0 >> meas.log
  meas tran uf when v(up)=$&vh fall=1 td=$&t0 >> meas.log
  meas tran dr when v(dn)=$&vh rise=1 td=$&t0 >> meas.log
  meas tran df when v(dn)=$&vh fall=1 td=$&t0 >> meas.log
  meas tran ubf when v(upb)=$&vh fall=1 td=$&t0 >> meas.log
  meas tran ubr when v(upb)=$&vh rise=1 td=$&t0 >> meas.log
  meas tran dbf when v(dnb)=$&vh fall=1 td=$&t0 >> meas.log
  meas tran dbr when v(dnb)=$&vh rise=1 td=$&t0 >> meas.log
  if ur = -999 | uf = -999 | dr = -999 | df = -999 | ubf = -999 | ubr = -999 | dbf = -999 | dbr = -999
    let bad = bad + 1
  else
    let tfirst = ur
    if dr > ur
      let tfirst = dr
    end
    let tlast = uf
    if df < uf
      let tlast = df
    end
    let width = (tlast - tfirst)*1e12
    if width > reset_ps
      let reset_ps = width
    end
    let sk = vector(4)
    let sk[0] = abs(ur - ubf)
    let sk[1] = abs(uf - ubr)
    let sk[2] = abs(dr - dbf)
    let sk[3] = abs(df - dbr)
    let skmax = vecmax(sk)*1e12
    if skmax > skew_ps
      let skew_ps = skmax
    end
    echo "cycle $&c width $&width skews $&sk" >> meas.log
  end
  let c = c + 1
end

* pfd supply power over four in-phase cycles
let p0 = tstartc + 8*trefc
let p1 = tstartc + 12*trefc
let ipfd = -999
meas tran ipfd avg i(vpfd) from=$&p0 to=$&p1 >> meas.log
if ipfd = -999
  let bad = bad + 1
end
let p_pfd_mw = -ipfd*vddc*1e3

* fb 100 ps late: the up pulse must outlast the down pulse by about 100 ps
alterparam fbdelay=100p
reset
tran 1p 12n 0 2p
let t0 = tstartc + 10*trefc - 100p
let ur = -999
let uf = -999
let dr = -999
let df = -999
meas tran ur when v(up)=$&vh rise=1 td=$&t0 >> meas.log
meas tran uf when v(up)=$&vh fall=1 td=$&t0 >> meas.log
meas tran dr when v(dn)=$&vh rise=1 td=$&t0 >> meas.log
meas tran df when v(dn)=$&vh fall=1 td=$&t0 >> meas.log
if ur = -999 | uf = -999 | dr = -999 | df = -999
  let bad = bad + 1
end
let late_100ps_ps = ((uf - ur) - (df - dr))*1e12

if bad > 0
  echo "pfd_block: $&bad measures lost their target"
  quit 1
end
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
echo "release_ok = $&release_ok"
echo "p_pfd_mw = $&p_pfd_mw"
echo "late_100ps_ps = $&late_100ps_ps"
.endc
.end
