meteor-lock VCO block: bypass landing, tuning curve, pushing, start-up margin, headroom and phase-noise estimate

* sizes, overridden by the sizing search
* They repeat the defaults on the .subckt lines of vco_core, vco_ctrl and tank_inductor, so that
* the bench alone simulates the cells as they stand. Keep them in step when the cells change.
.param wn=36u wp=96u wt=480u wv=214u cf=1.30p
.param lind=2.7n
.param vdd_run={vdd}

* control points: ground, the lock window's floor, quarter, middle, three quarters, top
.param vlo=0.25 vhi={vdd_run-0.58}
.param vq1={vlo+0.25*(vhi-vlo)} vmid={0.5*(vlo+vhi)} vq3={vlo+0.75*(vhi-vlo)}
* run A: en at 1 ns, hold falls 25 ns later (the middle of the 10 to 40 ns that the loop
* takes), and the core's own start window ends about 40 ns after en
.param ten=1n thold={ten+25n}

.include ../ip/bias.sp
.include ../ip/vco_core.sp
.include ../ip/vco_ctrl.sp
.include ../ip/tank_inductor.sp
.include ../ip/amp_det.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp
.include lib/ctrl_hold.sp

* block under test
xbias en ib_tail ib_var ib_cp ib_amp vdd_bias 0 bias
* The VCO's two halves are placed here as the vco cell places them, so that the search's sizes
* reach them on the instance lines.
xcore out_p out_n tail gp_p gp_n vg_p vg_n vvar b0p b0n b1p b1n band0_on band1_on
+ kc_p kc_n ib_tail en en_b vdd_vco 0 vco_core wn={wn} wp={wp} wt={wt} wv={wv} cf={cf}
xctrl vctrl band1 band0 ib_tail ib_var hold en en_b gp_p gp_n vg_p vg_n vvar
+ b0p b0n b1p b1n band0_on band1_on kc_p kc_n vdd_vco 0 vco_ctrl wt={wt}
xtank out_p out_n tank_inductor l={lind}

* the loop's tank loads, as in ip/meteor_lock.sp and benches/lib/loop_rig.sp
* amplitude detector, both divider buffers (out_p's into the 4 fF clock wire and div2,
* out_n's the dummy), the top-level 10 fF wires, the LO loads on their own supply, and the
* tank noise. In run A the buffers and div2 are enabled by the detector, as in the loop;
* in runs B they are on from the start, as in a locked loop.
xamp_det out_p out_n en alive vdd_aux 0 amp_det
cw_alive alive 0 8f
bdben dben 0 v=v(dsel)*v(alive)+(1-v(dsel))*v(vdd_aux)
vdsel dsel 0 dc 1
xdiv_buf_p out_p clk dben vdd_aux 0 div_buf
xdiv_buf_n out_n clk_dummy dben vdd_aux 0 div_buf
xdiv2 clk dben fb fbb vdd_aux 0 div2
cw_clk clk 0 4f
cw_fb fb 0 5f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
* the drawn core's own tank wiring, which its schematic cannot hold, from the merged extraction of
* the core drawn about its mirror axis (make extract): 153.6 fF on each tank node, 14.2 fF of it
* to the other tank node and the rest to the core's other nets (vss 64, tail 56, the gates 13);
* the sizing search runs this bench, so this is its wire-load model too
cw_core_p out_p 0 139.4f
cw_core_n out_n 0 139.4f
cw_core_pn out_p out_n 14.2f
xloadp out_p vdd_load 0 lo_load
xloadn out_n vdd_load 0 lo_load
xnoise out_p out_n tank_noise

* pump and amplifier bias inputs
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd_bias vdd_bias sg13_lv_pmos w=4u l=1u

* supplies, all from the same level; the 50 mV step of the pushing run is set from the
* control block. The core, the bias and the tank's other loads are fed apart for power.
vsup_vco vdd_vco 0 dc {vdd_run} pwl(0 {vdd_run} 1 {vdd_run})
vsup_bias vdd_bias 0 dc {vdd_run} pwl(0 {vdd_run} 1 {vdd_run})
vsup_aux vdd_aux 0 dc {vdd_run} pwl(0 {vdd_run} 1 {vdd_run})
vsup_load vdd_load 0 {vdd_run}
ven en 0 dc {vdd_run} pwl(0 0 {ten} 0 {ten+50p} {vdd_run})
vhold hold 0 dc 0 pwl(0 {vdd_run} {thold} {vdd_run} {thold+50p} 0)
vband1 band1 0 {band1*vdd_run}
vband0 band0 0 {band0*vdd_run}

* control voltage through the loop filter's R1, with the drawn C2 on vctrl
vsrc src 0 dc {vmid}
xhold src vctrl 0 ctrl_hold

* a kick for runs B, which start from a balanced operating point
ikick out_n out_p pwl(0 0 100p 0 120p 5m 140p 0)

* probes
inz out_p out_n dc 0 ac 1
bvg vg 0 v=0.5*(v(vg_p)+v(vg_n))
* The varactor C follows gate minus channel, so the gate noise is read against vvar.
bgate gate_avg 0 v=0.5*(v(vg_p)+v(vg_n))-v(vvar)
bpar_t par_t 0 v=temper
vpar_l par_l 0 {lind}
vpar_vdd par_vdd 0 {vdd_run}
vpar_lo par_lo 0 {vlo}
vpar_q1 par_q1 0 {vq1}
vpar_mid par_mid 0 {vmid}
vpar_q3 par_q3 0 {vq3}
vpar_hi par_hi 0 {vhi}
vpar_ten par_ten 0 {ten}

* resistor noise check
ichk_hi 0 chk_hi dc 0 ac 1
xchk_hi chk_hi 0 0 rhigh w=0.5u l=100u
ichk_pd 0 chk_pd dc 0 ac 1
xchk_pd chk_pd 0 0 rppd w=1u l=40u

.control
set num_threads=1

* ---- settled operating point at the middle of the window: hold low, filters in place ----
* These are the values that the gate bias bypass must land on in run A.
op
let lind = v(par_l)
let vdd_run = v(par_vdd)
let ten = v(par_ten)
let tk = v(par_t) + 273.15
let vhalf = vdd_run/2
let vddh = vdd_run + 0.05
let vg_op = v(vg)
let tailg_op = v(ib_tail)
set lindv = "$&lind"
set vddv = "$&vdd_run"
set vddhv = "$&vddh"
set vhalfv = "$&vhalf"
set tenv = "$&ten"
set tkv = "$&tk"
set vgopv = "$&vg_op"
set tailopv = "$&tailg_op"
setplot const
let fails = 0
let vstep = vector(6)
let fstep = vector(6)
let vstep[0] = 0
let vstep[1] = op1.v(par_lo)
let vstep[2] = op1.v(par_q1)
let vstep[3] = op1.v(par_mid)
let vstep[4] = op1.v(par_q3)
let vstep[5] = op1.v(par_hi)
let vm = vstep[3]
set vmv = "$&vm"

* ---- run A: from en, as in the loop, to the release of the gate bias bypass ----
alter @vdsel[dc] = 1
alter @ikick[pwl] = [ 0 0 1e-9 0 ]
save v(out_p) v(out_n) v(vg) v(ib_tail) v(xctrl.bypass) v(alive) v(vctrl) v(vvar) v(tail) i(vsup_vco) i(vsup_bias)
tran 5p 57n 0 5p
let vd = v(out_p) - v(out_n)
let t_rel = -1
meas tran t_rel when v(xctrl.bypass)=$vhalfv fall=1
let t_alive = -1
meas tran t_alive when v(alive)=$vhalfv rise=1
if (t_rel < 0) | (t_alive < 0)
  echo "error: run A found no release or no alive"
  let fails = fails + 1
  let t_rel = 55n
end
* means over the two tank periods before the release, so the tank ripple averages out
let tfrom = t_rel - 1.5n
let ta = -1
let tb = -1
meas tran ta when vd=0 rise=1 from=$&tfrom
meas tran tb when vd=0 rise=3 from=$&tfrom
if (ta < 0) | (tb < 0)
  echo "error: run A found no tank edges before the release"
  let fails = fails + 1
  let ta = t_rel - 1n
  let tb = t_rel
end
meas tran vg_rel avg v(vg) from=$&ta to=$&tb
meas tran tailg_rel avg v(ib_tail) from=$&ta to=$&tb
meas tran amp_pre max vd from=$&ta to=$&tb
let f_pre_mhz = 2/(tb - ta)/1e6
let amp_pre_mv = amp_pre*1000
* frequency 6 ns after the release, over two periods
let tfrom = t_rel + 6n
let ta = -1
let tb = -1
let f_post_mhz = 0
let amp_post_mv = 0
meas tran ta when vd=0 rise=1 from=$&tfrom
meas tran tb when vd=0 rise=3 from=$&tfrom
if (ta < 0) | (tb < 0)
  echo "error: run A found no tank edges after the release"
  let fails = fails + 1
else
  let f_post_mhz = 2/(tb - ta)/1e6
  meas tran amp_post max vd from=$&ta to=$&tb
  let amp_post_mv = amp_post*1000
end
let t_rel_ns = (t_rel - $tenv)*1e9
let t_alive_ns = (t_alive - $tenv)*1e9
let dvg_mv = (vg_rel - $vgopv)*1000
let dtail_mv = (tailg_rel - $tailopv)*1000
echo "t_alive_ns = $&t_alive_ns"
echo "t_release_ns = $&t_rel_ns"
echo "vg_release_v = $&vg_rel"
echo "vg_op_v = $vgopv"
echo "dvg_release_mv = $&dvg_mv"
echo "tailgate_release_v = $&tailg_rel"
echo "tailgate_op_v = $tailopv"
echo "dtailgate_release_mv = $&dtail_mv"
echo "f_release_pre_mhz = $&f_pre_mhz"
echo "f_release_post_mhz = $&f_post_mhz"
echo "amp_release_pre_mv = $&amp_pre_mv"
echo "amp_release_post_mv = $&amp_post_mv"

* ---- runs B: tuning curve at each control voltage, with the gates where the loop has them ----
* Each run starts from the operating point with the bypass on (hold high), so that the gates
* sit at the filtered value while the tank starts; the tank's common mode moves by tens of
* mV as it swings, and on AC-coupled gates that offset would otherwise stay for microseconds.
* The gate bias driver slews about 10 mV/ns through its output switches, so hold falls at
* 22 ns and the frequency is read from 28.5 ns, after the release.
alter @ven[pwl] = [ 0 $vddv 1e-9 $vddv ]
alter @vhold[pwl] = [ 0 $vddv 22e-9 $vddv 22.05e-9 0 ]
alter @vdsel[dc] = 0
alter @ikick[pwl] = [ 0 0 100p 0 120p 5m 140p 0 ]
setplot const
let k = 0
while k < 6
  let vk = vstep[k]
  set vkv = "$&vk"
  alter @vsrc[dc] = $vkv
  if k eq 3
    * pushing: 50 mV supply step at 30 ns, read 2.5 ns later
    alter @vsup_vco[pwl] = [ 0 $vddv 30e-9 $vddv 30.05e-9 $vddhv 40e-9 $vddhv ]
    alter @vsup_bias[pwl] = [ 0 $vddv 30e-9 $vddv 30.05e-9 $vddhv 40e-9 $vddhv ]
    alter @vsup_aux[pwl] = [ 0 $vddv 30e-9 $vddv 30.05e-9 $vddhv 40e-9 $vddhv ]
    tran 5p 33.6n 0 5p
    alter @vsup_vco[pwl] = [ 0 $vddv 1 $vddv ]
    alter @vsup_bias[pwl] = [ 0 $vddv 1 $vddv ]
    alter @vsup_aux[pwl] = [ 0 $vddv 1 $vddv ]
  else
    tran 5p 30n 0 5p
  end
  let vd = v(out_p) - v(out_n)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 from=28.5n
  meas tran tb when vd=0 rise=3 from=28.5n
  if (ta < 0) | (tb < 0) | (tb > 30n)
    let fails = fails + 1
    let fstep[k] = 0
  else
    let fstep[k] = 2/(tb - ta)/1e6
  end
  if k eq 3
    meas tran vdmax max vd from=$&ta to=$&tb
    meas tran vdmin min vd from=$&ta to=$&tb
    let amp_mv = (vdmax - vdmin)/2*1000
    set ampv = "$&amp_mv"
    meas tran ivco avg i(vsup_vco) from=$&ta to=$&tb
    meas tran ibias avg i(vsup_bias) from=$&ta to=$&tb
    meas tran vtail avg v(tail) from=$&ta to=$&tb
    set vtailv = "$&vtail"
    let p_bias_mw = -ibias*$vddv*1000
    * the VCO's share of the bias is its two outputs, 50 of the 80 uA
    let p_vco_mw = -ivco*$vddv*1000 + p_bias_mw*50/80
    set pvcov = "$&p_vco_mw"
    set pbiasv = "$&p_bias_mw"
    * 5.2 GHz on the varactor node and on vctrl over the same two periods
    let w2 = 2*2*pi/(tb - ta)*2
    let span = tb - ta
    let xc = v(vvar)*cos(w2*time)
    let xs = v(vvar)*sin(w2*time)
    let yc = v(vctrl)*cos(w2*time)
    let ys = v(vctrl)*sin(w2*time)
    meas tran ixc integ xc from=$&ta to=$&tb
    meas tran ixs integ xs from=$&ta to=$&tb
    meas tran iyc integ yc from=$&ta to=$&tb
    meas tran iys integ ys from=$&ta to=$&tb
    let vvar_2f0_mv = 2/span*sqrt(ixc^2 + ixs^2)*1000
    let vctrl_2f0_mv = 2/span*sqrt(iyc^2 + iys^2)*1000
    set v2f0v = "$&vvar_2f0_mv"
    set c2f0v = "$&vctrl_2f0_mv"
    let tc = -1
    let td = -1
    meas tran tc when vd=0 rise=1 from=32.5n
    meas tran td when vd=0 rise=3 from=32.5n
    let push_mhzv = 0
    if (tc < 0) | (td < 0) | (td > 33.6n)
      let fails = fails + 1
    else
      let push_mhzv = abs(2/(td - tc)/1e6 - fstep[3])/0.05
    end
    set pushv = "$&push_mhzv"
  end
  let k = k + 1
end
setplot const
let f_0_mhz = fstep[0]
let f_lo_mhz = fstep[1]
let f_q1_mhz = fstep[2]
let f_mid_mhz = fstep[3]
let f_q3_mhz = fstep[4]
let f_hi_mhz = fstep[5]

* lock point and gain, by linear interpolation inside the window
let v_lock = -1
let kvco_mhzv = 0
let k = 1
while k < 5
  if (v_lock < 0) & (fstep[k] <= 2600) & (fstep[k+1] > 2600)
    let v_lock = vstep[k] + (2600 - fstep[k])*(vstep[k+1] - vstep[k])/(fstep[k+1] - fstep[k])
    let kvco_mhzv = (fstep[k+1] - fstep[k])/(vstep[k+1] - vstep[k])
  end
  let k = k + 1
end
if v_lock < 0
  let kvco_mhzv = (fstep[3] - fstep[2])/(vstep[3] - vstep[2])
end
let band_ok = 0
if (f_lo_mhz <= 2522) & (f_hi_mhz >= 2678) & (f_0_mhz <= 2548)
  let band_ok = 1
end
let k = 0
while k < 6
  let vk = vstep[k]
  let fk = fstep[k]
  echo "tuning: vctrl $&vk V, f $&fk MHz"
  let k = k + 1
end
if fails > 0
  echo "error: $&fails measures found no edges"
end
echo "f_0_mhz = $&f_0_mhz"
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_q1_mhz = $&f_q1_mhz"
echo "f_mid_mhz = $&f_mid_mhz"
echo "f_q3_mhz = $&f_q3_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "v_lock = $&v_lock"
echo "kvco_mhzv = $&kvco_mhzv"
echo "band_ok = $&band_ok"
echo "push_mhzv = $pushv"
echo "amp_mv = $ampv"
echo "p_vco_mw = $pvcov"
echo "p_bias_mw = $pbiasv"
echo "vvar_2f0_mv = $v2f0v"
echo "vctrl_2f0_mv = $c2f0v"
echo "meas_failures = $&fails"
let f0 = fstep[3]*1e6
set f0v = "$&f0"
set kvv = "$&kvco_mhzv"

* operating point with hold released, at the mid point and nominal supply
save all
alter @vsrc[dc] = $vmv
alter @vhold[pwl] = [ 0 0 1e-9 0 ]
op
let gmn = @n.xcore.xmn1.nsg13_lv_nmos[gm]
let gdsn = @n.xcore.xmn1.nsg13_lv_nmos[gds]
let gmp = @n.xcore.xmp1.nsg13_lv_pmos[gm]
let gdsp = @n.xcore.xmp1.nsg13_lv_pmos[gds]
let vds_tail = abs(@n.xcore.xmt.nsg13_lv_pmos[vds])
let vdsat_tail = abs(@n.xcore.xmt.nsg13_lv_pmos[vdss])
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
let kc = mag(v(gp_p))/mag(v(out_n))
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
noise v(vvar) ichk_hi lin 1 1e6 1e6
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
