# Design failures

Each failure met while designing meteor-lock, with its cause and the fix. Figures are schematic simulations at the named corner unless said otherwise.


## Tank 2f0 on the control node

The first varactor network used 100 ohm and 1 pF a section. The VCO block bench at tt showed 9.4 mV of 5.2 GHz on vctrl, far over the 0.5 mV share of the ripple budget, because the network's output capacitor was small next to the varactor channel capacitance that carries the tank's common mode. The sections are now 250 ohm and 2 pF, which brings it to 1.3 mV (amplitude) at tt, with both poles still above 320 MHz. That figure is still over its share and is judged by the loop's ripple row.

## Tuning steps shorter than the network's settling

A 400 ohm network was tried next. With 2.1 ns steps in the VCO block bench the varactor node had not settled when the frequency was read, so Kvco read 1054 MHz/V and pushing 530 MHz/V at tt. The steps are now 3 ns long and the network stays at 250 ohm.

## Gate-bias noise read in the wrong state

The VCO block bench ran its `.noise` analyses at the operating point of time zero, where hold is high and the start-up replica drives the varactor gates around their 2 Mohm filter. The hold source now has a DC value of 0, so the noise is taken with the filter in place, as in a locked loop. The gate noise figure moved by only 0.2 dB, and a per-device listing showed why: the largest parts are the NMOS pair and the tail, whose 1 MHz common-mode noise passes the gate coupling capacitors. The figure is now read as gate minus varactor channel, and the search's phase-noise objective adds it to the tank noise.

## Threads in the post scripts

numpy's threaded BLAS started a thread per core inside every post script, so parallel runs fought for the cores. The package now sets one BLAS thread when it is imported.
