* lumped differential tank inductor, Q 10 at 2.6 GHz, split about a centre node
* sizes from the surrogate search, python3 -m meteor.search --workers 5 --from-samples --write --accept-misses (search/choice.csv); missed in simulation: f_lo_mhz@tt, f_lo_mhz@slow, tail_margin_mv@slow
.subckt tank_inductor p n l=2.7n
.param rs={2*3.14159265*2.6e9*l/10}
lp p xp {l/2}
rp xp mid {rs/2}
rn mid xn {rs/2}
ln xn n {l/2}
.ends tank_inductor
