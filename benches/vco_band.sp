meteor-lock VCO band: frequency at both ends of the lock window for the corner's band code

.param vlo=0.25 vhi={vdd-0.58}

.include ../ip/vco_core.sp
.include ../ip/vco_ctrl.sp
.include ../ip/bias.sp
.include ../ip/tank_inductor.sp
.include ../ip/amp_det.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include lib/lo_load.sp
.include lib/ctrl_hold.sp

* core and control side, wired as in the vco cell but without its wire-load estimates,
* because the extracted core carries its own wiring
xbias en ib_tail ib_var ib_cp ib_amp vdd 0 bias
xcore out_p out_n tail gp_p gp_n vg_p vg_n vvar b0p b0n b1p b1n band0_on band1_on
+ kc_p kc_n ib_tail en en_b vdd 0 vco_core
xctrl vctrl band1 band0 ib_tail ib_var hold en en_b gp_p gp_n vg_p vg_n vvar
+ b0p b0n b1p b1n band0_on band1_on kc_p kc_n vdd 0 vco_ctrl
xtank out_p out_n tank_inductor

* the tank's loads in the loop, with the divider on as in a locked loop
xamp_det out_p out_n en alive vdd 0 amp_det
cw_alive alive 0 8f
xdiv_buf_p out_p clk vdd vdd 0 div_buf
xdiv_buf_n out_n clk_dummy vdd vdd 0 div_buf
xdiv2 clk vdd fb fbb vdd 0 div2
cw_clk clk 0 4f
cw_fb fb 0 5f
cw_out_p out_p 0 10f
cw_out_n out_n 0 10f
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load

* pump and amplifier bias inputs
xcpin ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xampin ib_amp ib_amp vdd vdd sg13_lv_pmos w=4u l=1u

* supplies and pins
* hold falls at 22 ns, so the varactor gates start from their filtered bias and the
* frequency is read after the release, as in the loop
vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} 22n {vdd} 22.05n 0)
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}
vpar_lo par_lo 0 {vlo}
vpar_hi par_hi 0 {vhi}

* control voltage through the loop filter's R1, with the drawn C2 on vctrl
vsrc src 0 dc {vlo}
xhold src vctrl 0 ctrl_hold

* a differential kick, since each run starts from a balanced operating point
ikick out_n out_p pwl(0 0 100p 0 120p 5m 140p 0)

.control
set num_threads=1
op
let vlo_op = v(par_lo)
let vhi_op = v(par_hi)
setplot const
let vstep = vector(2)
let fstep = vector(2)
let fails = 0
let vstep[0] = op1.vlo_op
let vstep[1] = op1.vhi_op

let k = 0
while k < 2
  setplot const
  let vk = vstep[k]
  set vkv = "$&vk"
  alter @vsrc[dc] = $vkv
  save v(out_p) v(out_n)
  tran 5p 30n 0 5p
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
  let k = k + 1
end

setplot const
if fails > 0
  echo "error: $&fails frequency measures found no edges"
else
  let f_lo_mhz = fstep[0]
  let f_hi_mhz = fstep[1]
  let margin_pct = 100*(f_hi_mhz - 2600)/2600
  if 2600 - f_lo_mhz < f_hi_mhz - 2600
    let margin_pct = 100*(2600 - f_lo_mhz)/2600
  end
  echo "f_lo_mhz = $&f_lo_mhz"
  echo "f_hi_mhz = $&f_hi_mhz"
  echo "margin_pct = $&margin_pct"
end
.endc
.end
