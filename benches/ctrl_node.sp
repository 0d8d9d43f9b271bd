meteor-lock control node: capacitance that the VCO hangs on vctrl at the lock point, and the local gain there
.include ../ip/bias.sp
.include ../ip/cp_core.sp
.include ../ip/cp_amp.sp
.include ../ip/vco_core.sp
.include ../ip/vco_ctrl.sp
.include ../ip/vco.sp
.include ../ip/tank_inductor.sp
.include ../ip/amp_det.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include lib/lo_load.sp
.include lib/tank_noise.sp

* lock point of the loop at each corner, told apart by the corner's supply
* The corners carry no parameter for it, so 1.08 V picks slow and 1.32 V picks fast.
.param vlock={vdd < 1.14 ? 0.34 : (vdd > 1.26 ? 0.39 : 0.35)}
.param dv=10m

* supplies and static pins
vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
ven en 0 {vdd}
vhold hold 0 dc 0 pwl(0 {vdd} 22n {vdd} 22.05n 0)
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}

* VCO with the loop's tank loads, divider running as in a locked loop
xbias en ib_tail ib_var ib_cp ib_amp vdd 0 bias
xvco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd 0 vco
xtank out_p out_n tank_inductor
xamp_det out_p out_n en alive vdd 0 amp_det
xdiv_buf_p out_p clk vdd vdd 0 div_buf
xdiv_buf_n out_n clk_dummy vdd vdd 0 div_buf
xdiv2 clk vdd fb fbb vdd 0 div2
cw_alive alive 0 8f
cw_clk clk 0 4f
cw_fb fb 0 5f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load
xnoise out_p out_n tank_noise

* pump and amplifier bias inputs, as on the VCO block bench
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u

* start kick from the balanced operating point
ikick out_n out_p pwl(0 0 100p 0 120p 5m 140p 0)

* control voltage with a step up and back, through an ammeter
vsrc src 0 dc {vlock} ac 1 pwl(0 {vlock} 32n {vlock} 32.5n {vlock+dv} 38n {vlock+dv} 38.5n {vlock})
vmeter src vctrl 0
vpar_lock par_lock 0 {vlock}

* the network's middle capacitor on its own, the same plate as in vco_ctrl
vcn cn 0 dc 0 ac 1
xcn cn 0 cap_cmim w=25.82u l=25.82u

* pump and its amplifier on a control node of their own, switches off, for their load on vctrl
iibcp 0 pib_cp 20u
iibamp pib_amp 0 10u
vpump pvctrl 0 dc {vlock} ac 1
xpcore pvctrl prep ptrim 0 vdd 0 vdd vdd pib_cp vdd 0 cp_core
xpamp prep pvctrl ptrim vdd pib_amp vdd 0 cp_amp
cw_pvctrl pvctrl 0 10f ; top-level wire on vctrl

* the filter's R1 and one C1 plate, and a network resistor, as drawn, for the corner's scale
vr1 r1a 0 dc 0.1
xr1 r1a 0 0 rppd w=4u l=6.65u
vrn rna 0 dc 0.1
xrn rna 0 0 rppd w=4u l={(250-17)/260*4u}
vc1 c1a 0 dc 0 ac 1
xc1 c1a 0 cap_cmim w=100u l=100u

.control
set num_threads=1
* oscillating: charge of the step up against the step back
save i(vmeter) v(out_p) v(out_n)
tran 5p 45n 0 5p
let vd = v(out_p) - v(out_n)
meas tran amp max vd from=30n to=32n
meas tran q_up integ i(vmeter) from=31.5n to=37.5n
meas tran q_down integ i(vmeter) from=37.5n to=43.5n
let c_ctrl = (q_up - q_down)/(2*10m)*1e12
let amp_mv = amp*1000
set ctrlv = "$&c_ctrl"
set ampv = "$&amp_mv"

* Local gain from the frequency before, during and after the step. The network settles in
* about 1 ns, so each window starts 2.5 ns after its edge; the mean of the frequencies before
* and after takes out the slow drift of the gate bias.
let fails = 0
let tf = vector(3)
let tf[0] = 28.5n
let tf[1] = 35n
let tf[2] = 41n
let fw = vector(3)
let k = 0
while k < 3
  let t0 = tf[k]
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 from=$&t0
  meas tran tb when vd=0 rise=8 from=$&t0
  if (ta < 0) | (tb < 0) | (tb > t0 + 3.3n)
    let fails = fails + 1
    let fw[k] = 0
  else
    let fw[k] = 7/(tb - ta)/1e6
  end
  let k = k + 1
end
if fails > 0
  echo "ctrl_node: $&fails frequency windows found no tank edges"
  quit 1
end
let f_lock_mhz = 0.5*(fw[0] + fw[2])
let kvco_local_mhzv = (fw[1] - f_lock_mhz)/10m
set flockv = "$&f_lock_mhz"
set kvlv = "$&kvco_local_mhzv"

* small signal at the settled operating point, no oscillation, and the pump's bias current
save all
op
let i_cp = (abs(@n.xbias.xocpg.nsg13_lv_pmos[ids]) + abs(@n.xbias.xocpv.nsg13_lv_pmos[ids]))*1e6
set icpv = "$&i_cp"
let vlock_v = v(par_lock)
set vlockv = "$&vlock_v"
let r1_ohm = 0.1/abs(i(vr1))
let r_net_ohm = 0.1/abs(i(vrn))
set r1v = "$&r1_ohm"
set rnetv = "$&r_net_ohm"
ac lin 1 1e6 1e6
let c_ctrl_ac_pf = imag(i(vmeter))/(2*pi*1e6)*1e12
let c_net_pf = abs(imag(i(vcn)))/(2*pi*1e6)*1e12
let c_pump_pf = abs(imag(i(vpump)))/(2*pi*1e6)*1e12
let c1_plate_pf = abs(imag(i(vc1)))/(2*pi*1e6)*1e12
let c_ctrl_pf = $ctrlv
* behind the network: all of it less the middle plate and its 2 fF wire
let c_var_pf = c_ctrl_pf - c_net_pf - 0.002
if c_ctrl_pf < 0.5
  echo "ctrl_node: the step found no capacitance"
  quit 1
end
echo "vlock_v = $vlockv"
echo "amp_mv = $ampv"
echo "f_lock_mhz = $flockv"
echo "kvco_local_mhzv = $kvlv"
echo "c_ctrl_pf = $ctrlv"
echo "c_ctrl_ac_pf = $&c_ctrl_ac_pf"
echo "c_net_pf = $&c_net_pf"
echo "c_var_pf = $&c_var_pf"
echo "c_pump_pf = $&c_pump_pf"
echo "c1_plate_pf = $&c1_plate_pf"
echo "r1_ohm = $r1v"
echo "r_net_ohm = $rnetv"
echo "i_cp_ua = $icpv"
.endc
.end
