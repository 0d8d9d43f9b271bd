meteor-lock divider start-up: both tank buffers and div2 from en rising
.include ../ip/div_buf.sp
.include ../ip/div2.sp

.param amp=0.4 vcm=0.55 f0=2.6g

* tank, as an ideal differential source
vtank_p out_p 0 sin({vcm} {amp} {f0})
vtank_n out_n 0 sin({vcm} {-amp} {f0})

* enable at 1 ns
ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* separate supplies, to read the power of each block
vsup_p vdd_p 0 {vdd}
vsup_n vdd_n 0 {vdd}
vsup_div vdd_div 0 {vdd}

* blocks under test, with a dummy buffer that balances the tank load
xbuf_p out_p clk en vdd_p 0 div_buf
xbuf_n out_n clk_dummy en vdd_n 0 div_buf
xdiv clk en q qb vdd_div 0 div2

* top-level wire on the clock, pfd input and wire on q
cw_clk clk 0 4f
cload_q q 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(clk) v(q) v(vdd_p) i(vsup_p) i(vsup_div)
tran 2p 40n 0 2p
write div_start.raw v(en) v(clk) v(q)

* power over the last 10 ns, whole clock periods
let pbuf = -v(vdd_p)*i(vsup_p)*1000
let pdiv = -v(vdd_p)*i(vsup_div)*1000
meas tran p_div_buf_mw avg pbuf from=29.6154n to=40n
meas tran p_div2_mw avg pdiv from=29.6154n to=40n
.endc
.end
