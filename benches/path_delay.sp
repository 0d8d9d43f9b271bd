path_delay: reference and feedback path delays at the corner's supply and 25 mV either side
.include ../ip/ref_buf.sp
.include ../ip/pfd.sp
.include ../ip/div_buf.sp
.include ../ip/div2.sp
.include lib/lo_load.sp

* A locked tank is replaced by an ideal differential sine, so that only the buffers and the
* divider see the supply. The VCO block bench reads 884 mV of differential amplitude at tt.
.param vsup={vdd} vstep=0 tstep=1
.param tank_amp=0.88 tank_cm=0.55
.param ttank=384.615p tphase=0.25n
.csparam vddc={vdd}
.csparam ttankc={ttank}
.csparam tphasec={tphase}

* IP supply, with an optional step of vstep at tstep
vdd_ip vdd 0 pwl(0 {vsup} {tstep} {vsup} {tstep+200p} {vsup+vstep})
vdd_load vdd_load 0 {vdd}

* reference from its own 0 to VDD source through 50 ohm
vref ref_src 0 pulse(0 {vdd} 0.2n 50p 50p 334.6p 769.23p)
rref ref_src ref 50

* tank nodes through 20 ohm, about the tank's source impedance at its resonance
vtp tank_p 0 sin({tank_cm} {tank_amp/2} {1/ttank} {tphase})
vtn tank_n 0 sin({tank_cm} {-tank_amp/2} {1/ttank} {tphase})
rtp tank_p out_p 20
rtn tank_n out_n 20

ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})

* paths as wired at the top
xref_buf ref refc vdd 0 ref_buf
xdiv_buf_p out_p clk en vdd 0 div_buf
xdiv_buf_n out_n clk_dummy en vdd 0 div_buf
xdiv2 clk en fb fbb vdd 0 div2
xpfd refc fb en up upb dn dnb hold vdd 0 pfd
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load

* top-level wires and the pump's switch gates
cw_refc refc 0 5f
cw_fb fb 0 5f
cw_clk clk 0 4f
cg_up up 0 7f
cg_upb upb 0 7f
cg_dn dn 0 4.6f
cg_dnb dnb 0 4.6f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(ref) v(refc) v(clk) v(fb)
let bad = 0

* static runs at three supplies
* Each path delay is the sum of parts shorter than a period (pin to refc, tank to clk,
* clk to fb), so no edge can be paired with the wrong one.
let supplies = vector(3)
let supplies[0] = vddc - 0.025
let supplies[1] = vddc
let supplies[2] = vddc + 0.025
let k = 0
foreach side low mid high
  let vs = supplies[k]
  alterparam vsup = $&vs
  reset
  tran 1p 20n 0 2p
  let vh = vs/2
  let vhr = vddc/2
  let tref = -1
  let trefc = -1
  let tfb = -1
  let tclk = -1
  meas tran tref when v(ref)=$&vhr rise=1 from=15n
  meas tran trefc when v(refc)=$&vh rise=1 from=$&tref
  meas tran tfb when v(fb)=$&vh rise=1 from=15n
  let tw = tfb - 300p
  meas tran tclk when v(clk)=$&vh rise=1 from=$&tw
  set dref = "-1"
  set dfb = "-1"
  if tref > 0 & trefc > 0 & tfb > 0 & tclk > 0 & tclk < tfb
    let clk_fb = tfb - tclk
    let tank_clk = tclk - tphasec - ttankc*floor((tclk - tphasec)/ttankc)
    let d1 = (trefc - tref)*1e12
    let d2 = (tank_clk + clk_fb)*1e12
    set dref = "$&d1"
    set dfb = "$&d2"
  else
    let bad = bad + 1
  end
  setplot const
  destroy all
  let dref_$side = $dref
  let dfb_$side = $dfb
  let k = k + 1
end

* step from high to low, edges counted through it
let vs = vddc + 0.025
alterparam vsup = $&vs
alterparam vstep = -0.05
alterparam tstep = 10n
reset
tran 1p 30n 0 2p
let vh = (vddc - 0.025)/2
let t1 = -1
let t2 = -1
meas tran t1 when v(fb)=$&vh rise=1 from=5n
meas tran t2 when v(fb)=$&vh rise=31 from=5n
set ratio = "-1"
if t1 > 0 & t2 > t1
  let r = (t2 - t1)/(30*ttankc)
  set ratio = "$&r"
else
  let bad = bad + 1
end
setplot const
destroy all
let fb_ratio = $ratio

if bad > 0
  echo "error: $&bad runs found no edge to measure"
  quit 1
end

let dref_change = dref_high - dref_low
let dfb_change = dfb_high - dfb_low
let skew = abs(dfb_change - dref_change)
echo "ref_delay_ps = $&dref_mid"
echo "fb_delay_ps = $&dfb_mid"
echo "ref_change_ps = $&dref_change"
echo "fb_change_ps = $&dfb_change"
echo "path_skew_ps = $&skew"
echo "fb_periods = $&fb_ratio"
.endc
.end
