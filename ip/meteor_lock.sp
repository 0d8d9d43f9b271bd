* meteor_lock: top cell, wiring only
.subckt meteor_lock ref en band1 band0 out_p out_n vctrl_test vdd vss

* reference path and detector
xref_buf ref refc vdd vss ref_buf
xpfd refc fb en up upb dn dnb hold vdd vss pfd

* pump and filter
xcp_core vctrl rep trim up upb dn dnb en ib_cp vdd vss cp_core
xcp_amp rep vctrl trim en ib_amp vdd vss cp_amp
xloop_filter vctrl vc1 vctrl_test en vdd vss loop_filter
xprecharge vc1 en hold alive ib_cp div_en vdd vss precharge

* bias and oscillator
xbias en ib_tail ib_var ib_cp ib_amp vdd vss bias
xvco vctrl out_p out_n band1 band0 ib_tail ib_var hold en vdd vss vco
xtank out_p out_n tank_inductor

* feedback divider, enabled once the tank swings and C1 is precharged
* Tank noise alone makes edges through the self-biased buffers, so the divider, and with it
* the detector's start hold, waits for the amplitude detector and for the precharge.
xamp_det out_p out_n en alive vdd vss amp_det
xdiv_buf_p out_p clk div_en vdd vss div_buf
xdiv_buf_n out_n clk_dummy div_en vdd vss div_buf
xdiv2 clk div_en fb fbb vdd vss div2

* top-level wire loads, plan estimate
cw_refc refc vss 5f
cw_fb fb vss 5f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 10f
cw_clk clk vss 4f
cw_alive alive vss 4f
cw_div_en div_en vss 8f
cw_vc1 vc1 vss 6f
cw_out_p out_p vss 10f
cw_out_n out_n vss 10f
.ends meteor_lock
