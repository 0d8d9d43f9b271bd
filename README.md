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
                                           +-------------+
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

RESULTS_TABLE

## Running it

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`. `signoff` is the project's sign-off and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Run the whole loop at the typical corner, printing lock time and frequency:

    make loop

Run the tests (pytest, then the whole sign-off):

    make test

One bench at one corner while designing:

    make bench BENCH=vco_start CORNER=slow

LOOP_CPU

## Sizing search

`make search` (not part of CI) runs the VCO block bench and the pump block bench at 100 Latin-hypercube samples and 30 held-out samples with another seed, at all three corners. Every sample carries the junction areas that the SG13G2 model computes from w and ng, and the wire-load estimate of 2 fF plus 0.15 fF per um of device width. One tanh network per figure is fitted to the training samples, and an artificial bee colony maximises FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P_VCO / 1 mW) under the constraints of band coverage, start-up margin, tail headroom, pushing and pump mismatch. The chosen point is then simulated. Its record is in `search/` (`samples.csv`, `networks.csv` with the held-out RMSE and R2 of every network, `choice.csv`), written by `meteor/search.py` with the command line in its first line.

SEARCH_RESULT

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
