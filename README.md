# meteor-lock

meteor-lock is a 2.6 GHz integer-N charge-pump PLL for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). It multiplies a 1.3 GHz reference by two and delivers the differential LO of a transceiver from a complementary LC VCO. Every block is a hand-written SPICE subcircuit built from sg13_lv transistors, rppd and rhigh resistors and cap_cmim capacitors. The only ideal parts are the lumped tank inductor and the labelled wire-load estimates. The VCO core and the charge pump are sized by a surrogate search (Latin-hypercube samples, one tanh network per figure, an artificial bee colony), described below.

```
            +---------+  refc   +-----------+ up/upb  +-------------+ vctrl +--------------+
 ref ------>| ref_buf |-------->| pfd       |-------->| cp_core     |---+-->| vco_core     |=====> out_p, out_n
            +---------+         | + start   | dn/dnb  | + cp_amp    |   |   | + tank_ind.  |
                                +-----------+         +-------------+   |   +--------------+
                                  ^ fb    | hold                   loop_filter -> vctrl_test
                                  |       +----------------------------------------> vco_core
                                  |        +-------------+                          |
                                  +--------| div2 (TSPC) |<----- div_buf (x2) <-----+
                                           +-------------+            ^ alive       |
                                                                      +-- amp_det <-+
 en, band1, band0 ---> bias (tail, varactor, pump and amplifier currents), enable clamp in every block
```

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 1.3 GHz CMOS reference, driven through 50 ohm with 50 ps edges |
| en | in | enable, active high; low powers every block down and clamps vctrl to ground |
| band1, band0 | in | static band code: 00 at slow, 01 at tt, 10 at fast |
| out_p, out_n | out | differential 2.6 GHz tank output |
| vctrl_test | out | control voltage through 1.5 Mohm of rhigh, for test only |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The loop now locks at tt, slow and fast, settling at vctrl 0.39 to 0.40 V. The figures below are schematic simulations with the labelled wire loads. Nothing is extracted yet. The loop and supply figures come from the decks `benches/loop.sp` and `benches/supply.sp` run directly with ngspice at each corner on the committed netlists, with the corner libraries and parameters that `signoff` uses, and read by `python3 -m meteor.post`. The start-up figures come from `signoff sim signoff/meteor_lock.toml BENCH --corner C`. Power, replica_amp_stability and divider_startup were not run again, because their blocks did not change. Rows that are not met stand on the pending list with their reasons.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| locks_typical, locks | 1 | 1 | 1 | 1 | met |
| locked_frequency | 2598.7 to 2601.3 MHz | 2600.01 | 2600.05 | 2600.01 | met |
| lock_time | 200 ns max | 157 | 207 | 172 | open at slow |
| vctrl_ripple | 3 mV max | 7.0 | 16.2 | 6.2 | open |
| vctrl_ripple_mismatch (5 samples at tt) | 3 mV max | not run here | | | open |
| supply_pushing | 0.2% max | 0.51 | 1.59 | 0.37 | open |
| power (tt only) | 8 mW max | 5.31 | | | met |
| bias_startup | 20 ns max | 8.9 | 11.3 | 5.8 | met |
| vco_startup | 30 ns max | 12.9 | 22.8 | 10.0 | met |
| phase_margin, phase_noise, model_agreement | | | | | model not built |

The loop prints the release of the detector's start hold. In the same runs hold fell 15.8 ns after en at tt, 27.0 ns at slow and 12.4 ns at fast, with 820 to 870 mV of differential tank swing and vctrl at 0.05 to 0.06 V. The supply figures come from runs made with the VCO core one revision earlier (the varactor-gate driver before its last resizing), whose loop figures differed by under 20 ns in lock time and 0.02 V in vctrl. The planted fault (the replica amplifier's inputs swapped) is caught by replica_amp_stability in the sign-off.

## Running it

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`. `signoff` is the project's sign-off and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Run the whole loop at the typical corner, printing lock time and frequency:

    make loop

Run the tests (pytest, then the whole sign-off):

    make test

One bench at one corner while designing:

    make bench BENCH=vco_start CORNER=slow

The loop bench runs 300 ns with a 5 ps maximum step and saves only the measured nodes. At tt it took 274,507 time points. Its CPU time was not recorded on the present netlists. In a `.ci/run` on a clean clone it ran past 30 minutes of wall time while eight runs shared the cores, so the loop and supply benches now allow 60 minutes.

## Sizing search

`make search` (not part of CI) runs the VCO block bench and the pump block bench at 100 Latin-hypercube samples and 30 held-out samples with another seed, at all three corners. Every sample carries the junction areas that the SG13G2 model computes from w and ng, and the wire-load estimate of 2 fF plus 0.15 fF per um of device width. One tanh network per figure is fitted to the training samples, and an artificial bee colony maximises FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P_VCO / 1 mW) under the constraints of band coverage, start-up margin, tail headroom, pushing and pump mismatch. The chosen point is then simulated. Its record is in `search/` (`samples.csv`, `networks.csv` with the held-out RMSE and R2 of every network, `choice.csv`), written by `meteor/search.py` with the command line in its first line.

The recorded run (`python3 -m meteor.search --workers 5`, then `--from-samples --write --accept-misses` to write the sizes) found no point that meets every constraint. Its best point misses f_lo at tt and slow by 4 and 21 MHz and the tail headroom at slow by 14 mV, and these misses are named beside the sizes in `ip/vco_core.sp`, `ip/cp_core.sp` and `ip/tank_inductor.sp`. The held-out fits are good for the frequencies, headroom, start-up margin and pump mismatch (R2 0.91 to 0.9998) and poor for the phase-noise estimate (R2 0.46) and the pushing at slow (R2 0.84). After the search the tail mirror, the pump topology and the start window were changed, which `doc/failures.md` explains, so the block figures in `search/choice.csv` are those of the searched circuit, not of the present one. Since then the varactor-gate bypass became a transconductance driver, the core got a start kick, the bias block was redesigned and the amplitude detector was added, and the search has not been run again.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
