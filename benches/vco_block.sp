meteor-lock VCO block: tuning, pushing, start-up margin, headroom and phase-noise estimate

* design variables, overridden by the sizing search
.param wn=36u wp=96u wt=480u wv=214u cf=1.51p lind=2.7n
.param vdd_run={vdd}

* control steps inside the lock window
.param vlo=0.25 vhi={vdd_run-0.58}
.param vq1={vlo+0.25*(vhi-vlo)} vmid={0.5*(vlo+vhi)}
.param tseg=3n t0=4.5n thold=3.5n
.param t1={t0+tseg} t2={t0+2*tseg} t3={t0+3*tseg} t4={t0+4*tseg} t5={t0+5*tseg}
.param tend={t0+6*tseg}

.include ../ip/bias.sp
.include ../ip/vco_core.sp
.include ../ip/tank_inductor.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp

* block under test
xbias en ib_tail ib_var ib_cp ib_amp vdd_bias 0 bias
xvco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd_vco 0 vco_core
+ wn={wn} wp={wp} wt={wt} wv={wv} cf={cf}
xtank out_p out_n tank_inductor l={lind}
xloadp out_p vdd_load 0 lo_load
xloadn out_n vdd_load 0 lo_load
xnoise out_p out_n tank_noise

* pump and amplifier bias inputs
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u

* supplies, with the 50 mV step at the mid point
vsup_vco vdd_vco 0 pwl(0 {vdd_run} {t3} {vdd_run} {t3+50p} {vdd_run+0.05} {t4} {vdd_run+0.05} {t4+50p} {vdd_run})
vsup_bias vdd_bias 0 pwl(0 {vdd_run} {t3} {vdd_run} {t3+50p} {vdd_run+0.05} {t4} {vdd_run+0.05} {t4+50p} {vdd_run})
vsup_load vdd_load 0 {vdd_run}
ven en 0 {vdd_run}
vband1 band1 0 {band1*vdd_run}
vband0 band0 0 {band0*vdd_run}
vhold hold 0 dc 0 pwl(0 {vdd_run} {thold} {vdd_run} {thold+50p} 0)

* control voltage, and the loop filter's 5.2 GHz load (R1 to ground, drawn C2) in the ripple step
vsrc src 0 pwl(0 0 {t0} 0 {t0+10p} {vlo} {t1} {vlo} {t1+10p} {vq1} {t2} {vq1} {t2+10p} {vmid}
+ {t5} {vmid} {t5+10p} {vhi} {tend} {vhi})
vsw swc 0 pwl(0 1 {t4} 1 {t4+10p} 0 {t5} 0 {t5+10p} 1)
sdrive src vctrl swc 0 swdrive
.model swdrive sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
rfilter src vctrl 1k
cfilter vctrl 0 0.3p

* start kick, so that the tuning steps do not wait for the tank noise
ikick out_n out_p pwl(0 0 100p 0 120p 5m 140p 0)

* small-signal probes
inz out_p out_n dc 0 ac 1
* The varactor C follows gate minus channel, so the gate noise is read against vvar.
bgate gate_avg 0 v=0.5*(v(xvco.vg_p)+v(xvco.vg_n))-v(xvco.vvar)
bpar_t par_t 0 v=temper
vpar_l par_l 0 {lind}
vpar_vdd par_vdd 0 {vdd_run}
vpar_mid par_mid 0 {vmid}
vpar_lo par_lo 0 {vlo}
vpar_hi par_hi 0 {vhi}
vpar_q1 par_q1 0 {vq1}
vpar_t0 par_t0 0 {t0}
vpar_seg par_seg 0 {tseg}

* resistor noise check
ichk_hi 0 chk_hi dc 0 ac 1
xchk_hi chk_hi 0 0 rhigh w=0.5u l=100u
ichk_pd 0 chk_pd dc 0 ac 1
xchk_pd chk_pd 0 0 rppd w=1u l=40u

.control
set num_threads=1
save v(out_p) v(out_n) v(vctrl) v(xvco.vvar) v(xvco.tail) i(vsup_vco) i(vsup_bias)
+ v(par_l) v(par_vdd) v(par_mid) v(par_lo) v(par_hi) v(par_q1) v(par_t0) v(par_seg) v(par_t)
tran 5p 22.5n 0 5p

let lind = v(par_l)[0]
let vdd_run = v(par_vdd)[0]
let t0 = v(par_t0)[0]
let tseg = v(par_seg)[0]
let tk = v(par_t)[0] + 273.15
let vd = v(out_p) - v(out_n)
let fails = 0

* frequency over one period at the end of each step: lo, q1, mid, supply step, ripple, hi
* One period keeps the window inside the step for tanks down to 1.6 GHz.
let fseg = vector(6)
let taseg = vector(6)
let tbseg = vector(6)
let k = 0
while k < 6
  let tfrom = t0 + (k+1)*tseg - 1.25n
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 from=$&tfrom
  meas tran tb when vd=0 rise=2 from=$&tfrom
  if (ta < 0) | (tb < 0) | (tb > t0 + (k+1)*tseg)
    let fails = fails + 1
    let fseg[k] = 0
  else
    let fseg[k] = 1/(tb - ta)/1e6
  end
  let taseg[k] = ta
  let tbseg[k] = tb
  let k = k + 1
end
let vstep = vector(4)
let fstep = vector(4)
let vstep[0] = v(par_lo)[0]
let vstep[1] = v(par_q1)[0]
let vstep[2] = v(par_mid)[0]
let vstep[3] = v(par_hi)[0]
let fstep[0] = fseg[0]
let fstep[1] = fseg[1]
let fstep[2] = fseg[2]
let fstep[3] = fseg[5]
let f_lo_mhz = fseg[0]
let f_q1_mhz = fseg[1]
let f_mid_mhz = fseg[2]
let f_hi_mhz = fseg[5]
let push_mhzv = abs(fseg[3] - fseg[2])/0.05

* lock point and gain, by linear interpolation between the steps
let v_lock = -1
let kvco_mhzv = 0
let k = 0
while k < 3
  if (v_lock < 0) & (fstep[k] <= 2600) & (fstep[k+1] > 2600)
    let v_lock = vstep[k] + (2600 - fstep[k])*(vstep[k+1] - vstep[k])/(fstep[k+1] - fstep[k])
    let kvco_mhzv = (fstep[k+1] - fstep[k])/(vstep[k+1] - vstep[k])
  end
  let k = k + 1
end
if v_lock < 0
  let kvco_mhzv = (fstep[2] - fstep[1])/(vstep[2] - vstep[1])
end
let band_ok = 0
if (f_lo_mhz <= 2522) & (f_hi_mhz >= 2678)
  let band_ok = 1
end

* amplitude, power and tail level at the mid point
let ta = taseg[2]
let tb = tbseg[2]
meas tran vdmax max vd from=$&ta to=$&tb
meas tran vdmin min vd from=$&ta to=$&tb
let amp_mv = (vdmax - vdmin)/2*1000
meas tran ivco avg i(vsup_vco) from=$&ta to=$&tb
meas tran ibias avg i(vsup_bias) from=$&ta to=$&tb
meas tran vtail avg v(xvco.tail) from=$&ta to=$&tb
let p_bias_mw = -ibias*vdd_run*1000
* the VCO's share of the bias is its two outputs, 50 of the 80 uA
let p_vco_mw = -ivco*vdd_run*1000 + p_bias_mw*50/80

* 5.2 GHz on the varactor node and on vctrl, over two periods of the ripple step
let ta = taseg[4]
let tb = tbseg[4]
let w2 = 2*2*pi*fseg[4]*1e6
let span = tb - ta
let xc = v(xvco.vvar)*cos(w2*time)
let xs = v(xvco.vvar)*sin(w2*time)
let yc = v(vctrl)*cos(w2*time)
let ys = v(vctrl)*sin(w2*time)
meas tran ixc integ xc from=$&ta to=$&tb
meas tran ixs integ xs from=$&ta to=$&tb
meas tran iyc integ yc from=$&ta to=$&tb
meas tran iys integ ys from=$&ta to=$&tb
let vvar_2f0_mv = 2/span*sqrt(ixc^2 + ixs^2)*1000
let vctrl_2f0_mv = 2/span*sqrt(iyc^2 + iys^2)*1000
let f0 = fseg[2]*1e6

if fails > 0
  echo "error: $&fails frequency measures found no edges"
end
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_q1_mhz = $&f_q1_mhz"
echo "f_mid_mhz = $&f_mid_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "v_lock = $&v_lock"
echo "kvco_mhzv = $&kvco_mhzv"
echo "band_ok = $&band_ok"
echo "push_mhzv = $&push_mhzv"
echo "amp_mv = $&amp_mv"
echo "p_vco_mw = $&p_vco_mw"
echo "p_bias_mw = $&p_bias_mw"
echo "vvar_2f0_mv = $&vvar_2f0_mv"
echo "vctrl_2f0_mv = $&vctrl_2f0_mv"
echo "meas_failures = $&fails"
set f0v = "$&f0"
set lindv = "$&lind"
set ampv = "$&amp_mv"
set kvv = "$&kvco_mhzv"
set vtailv = "$&vtail"
set vddv = "$&vdd_run"
set tkv = "$&tk"
let vm = vstep[2]
set vmv = "$&vm"

* operating point with hold released, at the mid point and nominal supply
save all
alter @vhold[pwl] = [ 0 0 1e-9 0 ]
alter @vsrc[pwl] = [ 0 $vmv 1e-9 $vmv ]
op
let gmn = @n.xvco.xmn1.nsg13_lv_nmos[gm]
let gdsn = @n.xvco.xmn1.nsg13_lv_nmos[gds]
let gmp = @n.xvco.xmp1.nsg13_lv_pmos[gm]
let gdsp = @n.xvco.xmp1.nsg13_lv_pmos[gds]
let vds_tail = abs(@n.xvco.xmt.nsg13_lv_pmos[vds])
let vdsat_tail = abs(@n.xvco.xmt.nsg13_lv_pmos[vdss])
let tail_margin_mv = (vds_tail - vdsat_tail)*1000
let tail_margin_osc_mv = ($vddv - $vtailv - vdsat_tail)*1000
let ib_tail_ua = @n.xbias.xotail.nsg13_lv_nmos[ids]*1e6
echo "tail_margin_mv = $&tail_margin_mv"
echo "tail_margin_osc_mv = $&tail_margin_osc_mv"
echo "ib_tail_ua = $&ib_tail_ua"
set gmnv = "$&gmn"
set gmpv = "$&gmp"
set gdsv = "$&gdsn"
set gdspv = "$&gdsp"

* coupling of the PMOS gates at the oscillation frequency
ac lin 1 $f0v $f0v
let kc = mag(v(xvco.gp_p))/mag(v(out_n))
let f0 = $f0v
let lind = $lindv
* Start-up margin per half circuit: pair gains over the output conductances and the inductor's loss.
let rp_diff = (2*pi*f0*lind)^2/(2*pi*2.6e9*lind/10)
let gm_ratio = ($gmnv + kc*$gmpv)/($gdsv + $gdspv + 2/rp_diff)
echo "gm_ratio = $&gm_ratio"

* Phase noise from the tank's equivalent noise current at the op (Leeson form):
* L = i_n^2 / (4 C^2 (2 pi df)^2 V0^2), C the differential tank capacitance.
noise v(out_p,out_n) inz lin 1 $f0v $f0v
let in2 = inoise_spectrum^2
let ctank = 1/((2*pi*$f0v)^2*$lindv)
let v0 = $ampv/1000
let pn_1mhz_dbchz = 10*log10(in2/(4*ctank^2*(2*pi*1e6)^2*v0^2))
echo "pn_1mhz_dbchz = $&pn_1mhz_dbchz"
set pn_tank = "$&pn_1mhz_dbchz"

* varactor gate noise at 1 MHz through Kvco, every source included
* The tank common mode at 1 MHz passes the gate coupling caps, so the pair and tail
* noise shows up here beside the gate bias itself.
noise v(gate_avg) ichk_hi lin 1 1e6 1e6
let kv_hz = abs($kvv)*1e6
let sg = onoise_spectrum^2
let pn_bias_1mhz_dbchz = 10*log10(kv_hz^2*sg/(2*1e12))
echo "pn_bias_1mhz_dbchz = $&pn_bias_1mhz_dbchz"
set pn_gate = "$&pn_bias_1mhz_dbchz"

* free-running estimate, tank and varactor gate noise in power
let pn_vco_1mhz_dbchz = 10*log10(10^($pn_tank/10)+10^($pn_gate/10))
echo "pn_vco_1mhz_dbchz = $&pn_vco_1mhz_dbchz"

* control network noise at the varactors, open loop
noise v(xvco.vvar) ichk_hi lin 1 1e6 1e6
let kv_hz = abs($kvv)*1e6
let sc = onoise_spectrum^2
let pn_ctrl_1mhz_dbchz = 10*log10(kv_hz^2*sc/(2*1e12))
echo "pn_ctrl_1mhz_dbchz = $&pn_ctrl_1mhz_dbchz"

* the kit's resistors must show 4kT/R in .noise
noise v(chk_hi) ichk_hi lin 1 1e6 1e6
let noise_ratio_rhigh = onoise_spectrum*inoise_spectrum/(4*1.380649e-23*$tkv)
echo "noise_ratio_rhigh = $&noise_ratio_rhigh"
noise v(chk_pd) ichk_pd lin 1 1e6 1e6
let noise_ratio_rppd = onoise_spectrum*inoise_spectrum/(4*1.380649e-23*$tkv)
echo "noise_ratio_rppd = $&noise_ratio_rppd"

.endc
.end
