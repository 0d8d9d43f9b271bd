* tank thermal noise, 4kT/Rp across out_p and out_n as a seeded trrandom current
* sigma = sqrt(4kT/Rp / (2 dt)) for white noise held for dt; Rp 330 ohm, dt 20 ps
* The held samples are flat to 0.04 dB at 2.6 GHz (sinc of f dt), and each new sample is a
* breakpoint of the run, so dt sets the step of the whole-IP runs: 5 ps gave 1.1 ps on average.
.subckt tank_noise p n
inoise p n dc 0 trrandom(2 20p 0 1.1u 0)
.ends tank_noise
