# meteor-lock

meteor-lock is a 2.6 GHz integer-N charge-pump PLL for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). It multiplies a 1.3 GHz reference by two and delivers the differential LO of a transceiver from a complementary LC VCO. Every block is a hand-written SPICE subcircuit built from sg13_lv transistors, rppd and rhigh resistors and cap_cmim capacitors. The only ideal parts are the lumped tank inductor and the labelled wire-load estimates. The VCO core and the charge pump are sized by a surrogate search (Latin-hypercube samples, one tanh network per figure, an artificial bee colony), described below.

```
            +---------+  refc   +-----------+ up/upb  +-------------+ vctrl +--------------+
 ref ------>| ref_buf |-------->| pfd       |-------->| cp_core     |---+-->| vco          |=====> out_p, out_n
            +---------+         | + start   | dn/dnb  | + cp_amp    |   |   | vco_core     |
                                +-----------+         +-------------+   |   | + vco_ctrl   |
                                  ^ fb    | hold                        |   | + tank_ind.  |
                                  |       |                    loop_filter  +--------------+
                                  |       |                     -> vctrl_test       ^
                                  |       +-----------------------------------------+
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
| band1, band0 | in | static band code: 00 at slow, 01 at tt, 10 at fast when the passives follow the transistors; otherwise the code that the crossing table gives |
| out_p, out_n | out | differential 2.6 GHz tank output |
| vctrl_test | out | control voltage through 1.5 Mohm of rhigh, for test only |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The VCO core (cross-coupled pairs, tail, varactors, band units and output clamps) is now drawn by `layout/vco_core.py` (gdstk) and signed off on its own in `signoff/vco_core.toml`. The rest of the VCO, its bias and logic, is the schematic `vco_ctrl`, and the cell `vco` joins the two. The whole-IP configuration `signoff/meteor_lock.toml` runs the extracted core (capacitance only, with its parallel fingers merged as described under Running it) inside every bench, and the other blocks as schematics with their wire-load estimates.

### Drawn core

`layout/vco_core.py` draws the core about a horizontal mirror axis between out_p and out_n. Along the axis from the left sit the tail mirror (two rows mirrored about the axis, the diode's fingers in the middle of each) with its enable pull-up, the PMOS pair (finger pairs A B B A, in a well on the tail net), the tail pull-down, the NMOS pair (single fingers at both ends, pairs between, dummy poly at both ends), the start clamps, the fixed capacitors' ground bridge, and the band 1 and band 0 switches. Everything of out_p lies above the axis and everything of out_n below it: the varactor rows under their coupling capacitors, the PMOS gates' coupling capacitors, the fixed capacitors and the band units. Each device row has its own ring of substrate or well ties, and two Metal1 rails along the axis tie the substrate rings to vss. The tank nets are two TopMetal2 straps, 14 to 24.7 um wide, that run over the pairs, the clamps and every capacitor, with the inductor ports labelled at their right ends. Every capacitor turns its top plate to the tank (the coupling capacitors too, in `ip/vco_core.sp` as in the layout) and meets its strap through a TopVia2 array. Each tank stripe of a pair row rises on Metal2 to Metal3 to Metal5 plates on its own side of the row and through TopVia1 to a TopMetal1 pad under its strap. The NMOS pair's gate bars lie under the stripes of their own net, which gives the cross-coupling without a crossing wire.

The script checks the metal space beside wide lines itself (the kit's rules e and f of Metal1 to Metal5) and fails on any fault: the kit's KLayout deck in the sign-off measures these rules between a metal and its own wide part, and that found none of the twelve such faults of an earlier drawing of this core (`doc/failures.md`). It prints each tank branch's cuts, squares and series resistance from the kit's typical sheet and cut resistances (its parasitic technology file and the process specification's contact and via table; Vmim has no figure there and takes TopVia1's), counted in series from the strap to the device, and fails when a branch's wiring passes 1 ohm. The devices' own contacts and the varactors' gate poly are printed beside the wiring. From `python3 layout/vco_core.py` at commit "VCO core layout: metal space beside wide lines" (drawn layout, counted by the script, not simulated):

| Tank branch (each side) | Wiring, ohm | Contacts and gate poly, ohm | Branch Q |
|---|---|---|---|
| NMOS pair drains | 0.760 | 0.309 | |
| PMOS pair drains | 0.344 | 0.129 | |
| fixed capacitor | 0.081 | 0 | 582 |
| band 1 unit (out_p, out_n) | 0.520, 0.590 | 0.258, 0.309 | 328, 284 |
| band 0 unit | 0.973 | 0.515 | 343 |
| varactor path with its gate wiring | 0.290 | 0.509 | 75 |

The gate paths are printed too, without the 1 ohm rule, since they carry only the gates' charge: the NMOS pair's gates 1.10 ohm of wiring and 0.83 ohm of poly contacts (Q 564 with their 56 fF), the PMOS gates' coupling path 0.70 and 0.31 ohm (Q 404 with 150 fF). The tank Q that the branches leave with the inductor's Q of 10 is 9.43, most of the loss being the varactor fingers' own gate poly and contacts. The straps carry 1.36 mA/um at the largest circulating current of 19 mA rms, against the kit's 16 mA/um for TopMetal2 at 105 C.

`signoff run signoff/vco_core.toml` ended in SIGNOFF PASS on the work tree and again in the clean-clone `.ci/run` at commit "VCO core layout: metal space beside wide lines": zero errors in the kit's KLayout DRC deck (antenna and density rules not run), an LVS match, 195.4 by 159.8 um (31,212 um2, against 57,867 um2 for the first drawn core) and 764 fF of extracted wiring, the merged netlist matched against the schematic, and the planted layout fault caught. Its row band_covers reads the smaller distance by which the band at the corner's code reaches past 2.6 GHz at the two ends of the lock window, with the extracted core, the tank model and the real loads, with the control node held through the filter's 450 ohm and 3 pF. The first two rows below are from `signoff sim signoff/vco_core.toml vco_band --corner tt,slow,fast` on the work tree at commit "VCO core layout: metal space beside wide lines", and `signoff run signoff/vco_core.toml` and the clean-clone `.ci/run` at that commit read the same three margins.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| band_covers | 2% min | 2.55 | 2.37 | 2.79 | extracted, merged, redrawn core |
| f at the window's ends, MHz | | 2533.7, 2695.9 | 2538.5, 2664.8 | 2527.4, 2729.6 | the same run |
| band_covers, first drawn core | 2% min | 2.43 | 2.23 | 2.83 | clean-clone CI at commit "Tank noise back at 5 ps samples" |

The band moved up by about 0.3% with the redraw, well inside the window, so the fixed capacitor stays at 1.30 pF. Each tank node carries 153.6 fF of extracted wiring (the merged netlist of `make extract` at commit "VCO core layout: metal space beside wide lines", as at commit "VCO core redrawn about a mirror axis"), against 150 fF on the first drawn core and the 60 fF that the architecture's section "The drawn core" allows: 64 fF to vss (substrate, the rails and the rings under the tank stacks), 56 fF to tail (the PMOS pair's source stripes beside its drain stripes, and its well), 14.2 fF to the other tank node and 13 fF to the gates. The first cut of the redraw, on the work tree before that commit, had 200.8 and 176.4 fF (Magic's netlist), with 47.9 fF between the tank nodes across the axis, and `doc/failures.md` tells what changed. The 60 fF budget stays on the pending list (tank_wiring). The schematic holds only devices, so the estimate of this wiring sits in the VCO block bench, which the sizing search runs: 139.4 fF from each tank node to ground and 14.2 fF between them. About 3 of the 4% by which the first drawn core ran below the schematic came from the schematic's multi-finger devices, not from the wiring: written with ng, PSP models the fingers as one device with shared diffusions, and the same schematic with its fingers written as m copies read f_lo 2563.3 MHz at tt against 2643.8 MHz (`signoff sim signoff/vco_core.toml vco_band --corner tt --schematic`, the m form in a scratch copy of the project whose `ip/vco_core.sp` was rewritten for the run and not committed). The planted layout fault (one band capacitor drawn at half its area) is a mismatch that `signoff extract` refuses in `make extract`, the step that writes the merged netlist, so the fault is caught by that step. A picture of the layout is in `doc/vco_core_layout.png` (`python3 layout/vco_core.py --png doc/vco_core_layout.png`).

![vco_core layout](doc/vco_core_layout.png)

### Whole loop

The figures below are from the clean-clone `.ci/run` at commit "VCO core layout: metal space beside wide lines" (`signoff run signoff/meteor_lock.toml`: the loop at tt with its five samples, at slow with the three reference phases and at fast, the supply bench and the block rows at each corner). Every run used the merged extracted netlist of the redrawn VCO core and the other blocks as schematics, with trapezoidal integration, a 2 ps step cap and tank noise samples every 20 ps. The phase-noise figure is the VCO block bench's, named below.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| locks_typical, locks | 1 | 1 | 1 | 1 | met |
| locked_frequency | 2598.7 to 2601.3 MHz | 2600.067 | 2600.054 | 2600.003 | met |
| lock_time | 200 ns max | 101.3 | 147.9 | 66.9 | met |
| vctrl_ripple | 3 mV max | 1.09 | 1.74 | 1.20 | met |
| vctrl_ripple_mismatch (5 samples at tt) | 3 mV max | 1.65, 1.40, 1.82, 2.21, 0.98 | | | met |
| locks_ref_phase (slow, ref from 100, 350, 600 ps) | 1 | | 1, 1, 1 | | met |
| lock_time_ref_phase | 200 ns max | | 138.9, 170.7, 178.2 | | met |
| locked_frequency_ref_phase | 2598.7 to 2601.3 MHz | | 2600.050, 2600.059, 2600.068 | | met |
| vctrl_ripple_ref_phase | 3 mV max | | 1.75, 1.72, 1.76 | | met |
| supply_pushing | 0.2% max | 0.211 | no figure | 0.164 | open |
| power (tt only) | 8 mW max | 5.64 | | | met |
| replica_amp_stability | 45 deg min | 65.4 | 68.0 | 65.8 | met |
| bias_startup | 20 ns max | 8.9 | 11.2 | 5.8 | met |
| vco_startup | 30 ns max | 12.5 | 22.1 | 9.9 | met |
| divider_startup | 20 ns max | 1.8 | 3.1 | 1.0 | met |
| phase_noise | -110 dBc/Hz max | -100.2 | | | not met by the VCO; model not built |
| phase_margin, model_agreement | | | | | model not built |

The mismatch samples lock in 73.3 to 113.7 ns at 2599.80 to 2600.09 MHz. Near lock the loop sits inside the detector's dead zone, where the in-phase pulses reach only part of the supply and move no pump current. Their swings on up and upb differ, so the switch gates and their dummies couple a few fC onto vctrl each cycle without cancelling, and that sets the ripple on the samples. With the drawn C2 at 2 pF one sample read 3.37 mV; at 3 pF the worst reads 2.21 mV (`doc/failures.md`). The feedthrough goes only when the in-phase pulses reach the rails (pfd_in_phase_pulse on the pending list).

The lock time depends on where ref stands when en rises, which no chip sets, and the detector's release is not yet timed against ref. At slow, over twelve starts of ref spread across the period (a ref edge 31, 84, 131, 180, 276, 373, 400, 469, 565, 650, 661 and 757 ps before en's 50% point, `signoff sim signoff/meteor_lock.toml loop --corner slow --samples 0 --at ref_delay_ps=N` on the work tree at commit "VCO core layout: metal space beside wide lines", and the four starts of the sign-off from its clean-clone `.ci/run`), the loop locked in 147.9, 145.4, 138.9, 135.1, 106.3, 81.8, 178.2, 175.4, 172.7, 170.7, 170.3 and 149.6 ns, with 1.72 to 1.81 mV of ripple and 2600.03 to 2600.07 MHz. The long ways in slip cycles after the release and settle with vctrl up to 22 mV higher for the same frequency. With typical transistors at 1.08 V and -40 C the loop locked in 123.5 and 114.6 ns with 1.92 and 1.91 mV at the 31 and 131 ps starts (the same runs with `--corner tt --at vdd=1.08 --at temp=-40`). The row's limit of 200 ns is the figure to design against.

Each detector flip-flop arms whenever its input is low, through a reset too, and the reset clears the armed node only while that input is still high. An edge is therefore lost only when it comes within about 250 ps of the later edge of a pair at slow and with slow transistors at 1.08 V and 105 C, and within about 150 ps at tt. Both are under half the 769 ps period, so one order of every pair holds at any phase. These limits come from scratch decks outside the project, not committed: the pfd and pump deck's close-edge case with the moved fb edge swept from 150 to 350 ps, detector and pump as schematics.

The phase-noise row is not met by the present VCO. The VCO block bench (`signoff sim benches/blocks.toml vco_block --corner tt`, schematic core, on the work tree at commit "Loop filter: drawn C2 of 3 pF against the switch gates' feedthrough", the same as with 2 pF) estimates -100.2 dBc/Hz at 1 MHz from `.noise` of the tank and core, 10 dB above the row. Almost all of it is the varactor gates' noise through Kvco, with the tank and core at -119.8 dBc/Hz. The phase-domain model that the row names is not built yet.

The loop filter is 450 ohm, 90 pF and 3 pF drawn. The loop calculation (`python3 -m meteor.loopcalc`, printout in `doc/loop_calc.txt`) gives it 55.2, 54.8 and 53.8 deg of phase margin at tt, slow and fast on simulated Icp, Kvco and control-node capacitance (schematic core), and 44.4 to 49.9 dB from the varactor node to vctrl at 5.2 GHz. The architecture's plan had 2 pF. A 35 ohm follower precharges C1 while en and hold are high, and the divider waits for a precharge-done delay as well as for the tank amplitude. In the loop runs above hold falls 30.3, 39.3 and 25.0 ns after en at tt, slow and fast, with vctrl at 0.396, 0.322 and 0.465 V, and the loop settles at 0.378, 0.349 and 0.378 V.

The supply bench reads push_pct only when the 40 ns before the square average within 0.01% of 2.6 GHz. At slow the loop takes the long way in from the bench's own start (release_race) and was still 0.0108% off there, so that run printed no figure and the row fails at slow on that. The supply pushing peak is the VCO's own pushing, about 128 MHz/V at slow, which the detector's dead zone lets stand for some 20 ns after the -50 mV edge, and the filter's crossover of about 14 MHz is slow to pull it back. The supply square starts at 170 ns.

### Reference and feedback paths

A supply step moves the delay of the feedback path (div_buf, div2) far more than that of a two-inverter reference buffer, and the loop reads the difference as a phase step. The reference buffer therefore now carries copies of the feedback path's stages behind a delay trim pair. The path delay bench (`make block BENCH=path_delay CORNER=C`, schematic) drives the tank nodes with an ideal 884 mV sine and reads both delays at the corner's supply and 25 mV either side. The first and third rows below are from `signoff sim benches/blocks.toml path_delay --corner tt,slow,fast` on the work tree at commit "Bench hold of the control node in one place; make installs its Python packages", with the detector that arms through its reset (the table first read 0.98, 1.88 and 1.30 ps, on a tree before that detector); the second row is from the bench with the first reference buffer, when that buffer was replaced.

| Figure | tt | slow | fast |
|---|---|---|---|
| difference of the two delay changes for 50 mV, ps (budget 3) | 1.02 | 2.18 | 1.30 |
| the same with the first reference buffer, ps | 10.9 | 22.3 | 5.6 |
| tank periods per fb period through the step | 2.001 | 2.002 | 2.001 |

The supply bench with these stages and the extracted core read 0.188, 0.228 and 0.141% at tt, slow and fast with the first filter, and reads 0.211% and 0.164% at tt and fast with the present filter on the redrawn core (the runs above), where slow gave no figure.

### Crossing runs

`make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives, and vco_band on every band code at each crossing, and writes `doc/crossings.md`. It was run whole again on the redrawn core (`python3 -m meteor.crossings --jobs 3` on the work tree at commit "VCO core redrawn about a mirror axis", merged extraction). The bias, divider, replica amplifier and amplitude detector work at every crossing, and the VCO starts in 12 to 19 ns. The detector block bench fails at every crossing, as it does at the corners, on its in-phase pulse measure. At vctrl 0 the VCO sits at 2553 MHz with slow transistors and best-case passives on code 00, 1.7% below 2.6 GHz, where acquisition from ground needs 2%. The bias settles in 15.7 ns with fast transistors at 1.08 V and 105 C against the 15 ns budget (the row is 20 ns), and the path delay difference reads 3.1 ps with slow transistors and best-case passives against 3 ps.

Every crossing has a band code that puts 2.6 GHz inside the lock window, but not always the corner's code and not always with the 2% margin that band_covers asks at the corners:

| Crossing | Corner's code | Best code | Its margin, % |
|---|---|---|---|
| ss, 1.08 V, -40 C, typical passives | 00 | 01 | 1.71 |
| ff, 1.08 V, 105 C, best-case passives | 10 | 11 | 2.11 |
| ff, 1.32 V, 105 C, worst-case passives | 10 | 00 | 3.12 |
| ss, 1.08 V, -40 C, best-case passives | 00 | 11 | 1.94 |

The band margin of every code at every crossing is in `doc/crossings.md`. On the corner's own code the band reaches 0.12 and 1.75% past 2.6 GHz at the first two crossings and misses it at the other two (-0.75 and -2.47%), so the code follows the passives as well as the transistors. The two crossings without a 2% code stand on the pending list.

## Running it

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pip, and the sign-off command `signoff`. Every make target below first installs numpy, scipy, pytest, matplotlib and gdstk into that Python (`make setup`, `PYTHON=` to choose another). `signoff` is the project's sign-off and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Run the whole loop at the typical corner, printing lock time and frequency:

    make loop

Draw the VCO core into `build/gds/vco_core.gds`, then write its merged extracted netlist `build/extracted/vco_core.merged.spice`, which every configuration simulates (the sign-off, bench and loop targets do this first):

    make layout
    make extract

Run the tests (pytest, then every configuration in `signoff/`, whole):

    make test

One bench at one corner while designing:

    make bench BENCH=vco_start CORNER=slow

### Extracted core and run time

Magic writes the drawn core as one device per finger, 325 MOS fingers where the schematic has 14 devices, and a whole-IP run spends most of its time in them. `make extract` therefore writes Magic's netlist with `signoff extract` and then merges each set of parallel fingers (same model, gate, bulk, length, width and pair of diffusion nets, either orientation) into one finger with m set to the count (`python3 -m meteor.fingers`), not w and ng summed, because PSP models ng fingers as one device with shared diffusions. Magic puts a shared diffusion's whole area on one finger and writes as=0 on the others, so the script spreads each net's diffusion area and perimeter over its fingers in proportion to width. Every capacitor and resistor is kept. Both configurations name the merged netlist with `extracted`, so the sign-off matches it against the schematic and checks its capacitance against Magic's, and `-D merged=` simulates Magic's own netlist instead. The merge moved the loop's lock time at tt by 0.01 ns and its ripple by 0.03 mV against Magic's netlist with the diffusion spread, and roughly halves a whole-IP run.

The loop and supply decks run trapezoidal integration with the step capped at 2 ps and tank noise samples every 20 ps, which read within 0.06 ns, 0.0002% and 0.1 mV of runs with a 0.5 or 1 ps cap at tt. The loop bench runs 300 ns and saves only the measured nodes, because the ripple rows read the last 40 ns and the loop keeps settling with the 40 ns time constant of R1 and C1 long after it enters 0.1%. The supply bench steps VDD by +25 mV at 170 ns and by -50 mV at 220 ns in a 260 ns run, and prints push_pct only when the 40 ns before the first edge average within 0.01% of 2.6 GHz. The loop's post script prints no lock_ns, f_avg_mhz, vctrl_ripple_mv or power_mw for a run that did not lock, so that every row that reads them fails there. The runs behind these choices are in `doc/failures.md`. The sign-off's ngspice options add `rshunt=1e12`, a 1 Tohm shunt on every node, without which the operating point of the whole IP with the extracted core did not converge at slow.

The clean-clone `.ci/run` with an empty HOME at commit "VCO core layout: metal space beside wide lines" took 53.7 minutes on 8 cores, with nothing else running, and passed: pytest 141 passed, meteor_lock SIGNOFF OPEN with 15 of 25 items met and every failure on the pending list, vco_core SIGNOFF PASS. Its fourteen whole-IP runs, eight at a time, took 19.2 to 28.1 CPU-minutes each by ngspice's count, the six of the second wave 28.0 to 28.1. At commit "Bench hold of the control node in one place; make installs its Python packages" the same run took 40.1 minutes, with 16.2 to 17.9 CPU-minutes a run, and at commit "Loop filter: drawn C2 of 3 pF against the switch gates' feedthrough" 34.8 minutes, with 13.6 to 17.1. The same fourteen runs took 24.7 to 27.7 CPU-minutes each, and the whole `.ci/run` 58.5 minutes, at commit "README and pending: the loop's figures with the detector that arms through its reset", with the same number of time points, and sixteen runs at a time took about 31 each. So a run's CPU time follows the load on the machine, which does not report any time stolen by its host, and the CI time moves with it (ci_time on the pending list).

## Sizing search

`make search` (not part of CI) runs the VCO block bench and the pump block bench at 100 Latin-hypercube samples and 30 held-out samples with another seed, at all three corners. Every sample carries the junction areas that the SG13G2 model computes from w and ng, and the wire-load estimate of 2 fF plus 0.15 fF per um of device width. One tanh network per figure is fitted to the training samples, and an artificial bee colony maximises FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P_VCO / 1 mW) under the constraints of band coverage, start-up margin, tail headroom, pushing and pump mismatch. The chosen point is then simulated. Its record is in `search/` (`samples.csv`, `networks.csv` with the held-out RMSE and R2 of every network, `choice.csv`), written by `meteor/search.py` with the command line in its first line.

The recorded run (`python3 -m meteor.search --workers 5`, then `--from-samples --write --accept-misses` to write the sizes) found no point that meets every constraint. Its best point misses f_lo at tt and slow by 4 and 21 MHz and the tail headroom at slow by 14 mV, and these misses are named beside the sizes in `ip/vco_core.sp`, `ip/cp_core.sp` and `ip/tank_inductor.sp`. The held-out fits are good for the frequencies, headroom, start-up margin and pump mismatch (R2 0.91 to 0.9998) and poor for the phase-noise estimate (R2 0.46) and the pushing at slow (R2 0.84). After the search the tail mirror, the pump topology and the start window were changed, which `doc/failures.md` explains, so the block figures in `search/choice.csv` are those of the searched circuit, not of the present one. Since then the varactor-gate bypass became a transconductance driver, the core got a start kick, the bias block was redesigned, the amplitude detector was added, the VCO was split into its drawn core and its control side, and the fixed tank capacitor was lowered to 1.30 pF on the extracted band. The VCO block bench now places vco_core and vco_ctrl itself, with the design variables on their instance lines, and the search writes the tail width to both cells. When that change landed (commit "VCO block bench: place vco_core and vco_ctrl directly with the sizes on their instance lines, defaults as on the cells" and the search change beside it; the exact tree of each run was not recorded), all 38 of the bench's figures at tt read the same with no variable set as before the change (`signoff sim benches/blocks.toml vco_block --corner tt`, schematic core), a deck built by the search's own deck writer with cf alone at 1.60 pF moved f_mid from 2764.45 to 2613.42 MHz at tt, and two samples at tt ran through the search's sampling step. On the work tree at commit "Bench hold of the control node in one place; make installs its Python packages" the bench's 38 figures at tt read the same as at the commit before it. The search itself has not been run again.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the crossing runs, written by `make crossings`.
- `doc/vco_core_layout.png`: the drawn core, written by `layout/vco_core.py --png`.
