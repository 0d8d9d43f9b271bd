* tank thermal noise, 4kT/Rp across out_p and out_n as a seeded trrandom current
* sigma = sqrt(4kT/Rp / (2 dt)) for white noise sampled every dt; Rp 330 ohm, dt 5 ps
.subckt tank_noise p n
inoise p n dc 0 trrandom(2 5p 0 2.2u 0)
.ends tank_noise
