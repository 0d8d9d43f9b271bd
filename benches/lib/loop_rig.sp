* whole-IP rig shared by the loop and supply benches; the deck supplies vdd_ip

* LO load on its own source
vdd_load vdd_load 0 {vdd}

* reference, 1.3 GHz through 50 ohm with 50 ps edges
* Its start sets the phase of ref against en, which a chip does not control. At the default
* 200 ps the middle of a ref edge comes 31 ps before en's 50% point, modulo the period.
.param ref_delay_ps=200
vref ref_src 0 pulse(0 {vdd} {ref_delay_ps*1e-12} 50p 50p 334.6p 769.23p)
rref ref_src ref 50

* enable at 1 ns, static band pins
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
vband1 band1 0 {band1*vdd}
vband0 band0 0 {band0*vdd}

xdut ref en band1 band0 out_p out_n vctrl_test vdd 0 meteor_lock
xtank_noise out_p out_n tank_noise
xload_p out_p vdd_load 0 lo_load
xload_n out_n vdd_load 0 lo_load
cpad vctrl_test 0 1p

* Trapezoidal integration, with the step capped at 2 ps on each deck's tran line. With the 20 ps
* tank noise samples and no tighter cap, gear ran the tank about 0.1% slow and doubled the slow
* corner's lock time, and trap read the supply pushing 8% high; trap at 2 ps reads as runs
* capped at 0.5 and 1 ps (doc/failures.md). This line comes after the sign-off's options and
* takes over their method.
.option method=trap reltol=1e-4
