* tank thermal noise, 4kT/Rp across out_p and out_n as a seeded trrandom current
* sigma = sqrt(4kT/Rp / (2 dt)) for white noise sampled every dt; Rp 330 ohm, dt 20 ps
* Each new sample is a breakpoint. At 5 ps they set the whole-IP runs' step and cost twice the CPU
* time, and 20 ps still covers 25 GHz, far above the tank.
.subckt tank_noise p n
inoise p n dc 0 trrandom(2 20p 0 1.1u 0)
.ends tank_noise
