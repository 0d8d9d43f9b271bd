stand-in block bench alpha for the search driver
* a divider whose figures are known functions of ra, rb, the corner's vdd, temp and band code
.param ra=2k rb=3k fail_above=1e12
.csparam ra_c={ra}
.csparam rb_c={rb}
.csparam fail_c={fail_above}
.csparam vdd_c={vdd}

vsup vdd 0 {vdd}
r1 vdd mid {ra}
r2 mid 0 {rb} tc1=0.004
vcode code 0 {band1*2+band0}

.control
set num_threads=1
op
let vmid_mv = v(mid)*1e3
let pn_dbchz = -100 + 5*((ra_c/1k - 2)^2 + (rb_c/1k - 3)^2)
let f_mhz = 2600 + v(code)
let p_mw = 1.5
let vdd_mv = vdd_c*1e3
if ra_c < fail_c
  echo "vmid_mv = $&vmid_mv"
end
echo "pn_dbchz = $&pn_dbchz"
echo "f_mhz = $&f_mhz"
echo "p_mw = $&p_mw"
echo "vdd_mv = $&vdd_mv"
.endc
.end
