* control node held from a source through the loop filter's R1, with its drawn C2 on vctrl,
* for the VCO benches; the values are those of ip/loop_filter.sp (450 ohm with contacts, 3 pF)
.subckt ctrl_hold src vctrl vss
rfilter src vctrl 450
cfilter vctrl vss 3p
.ends ctrl_hold
