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

The script prints each tank branch's cuts, squares and series resistance from the kit's typical sheet and cut resistances (its parasitic technology file and the process specification's contact and via table; Vmim has no figure there and takes TopVia1's), counted in series from the strap to the device, and fails when a branch's wiring passes 1 ohm. The devices' own contacts and the varactors' gate poly are printed beside the wiring. From `python3 layout/vco_core.py` at commit "VCO core redrawn about a mirror axis" (drawn layout, counted by the script, not simulated):

| Tank branch (each side) | Wiring, ohm | Contacts and gate poly, ohm | Branch Q |
|---|---|---|---|
| NMOS pair drains | 0.760 | 0.309 | |
| PMOS pair drains | 0.344 | 0.129 | |
| fixed capacitor | 0.081 | 0 | 582 |
| band 1 unit (out_p, out_n) | 0.519, 0.589 | 0.258, 0.309 | 328, 284 |
| band 0 unit | 0.972 | 0.515 | 343 |
| varactor path with its gate wiring | 0.289 | 0.509 | 75 |

The gate paths are printed too, without the 1 ohm rule, since they carry only the gates' charge: the NMOS pair's gates 1.10 ohm of wiring and 0.83 ohm of poly contacts (Q 564 with their 56 fF), the PMOS gates' coupling path 0.70 and 0.31 ohm (Q 404 with 150 fF). The tank Q that the branches leave with the inductor's Q of 10 is 9.43, most of the loss being the varactor fingers' own gate poly and contacts. The straps carry 1.36 mA/um at the largest circulating current of 19 mA rms, against the kit's 16 mA/um for TopMetal2 at 105 C.

`signoff run signoff/vco_core.toml` ended in SIGNOFF PASS on the work tree at commit "VCO core redrawn about a mirror axis" and again in the clean-clone `.ci/run` at commit "Crossing runs on the redrawn core": zero errors in the kit's KLayout DRC deck (antenna and density rules not run), an LVS match, 195.4 by 159.8 um (31,212 um2, against 57,867 um2 for the first drawn core) and 765 fF of extracted wiring, the merged netlist matched against the schematic, and the planted layout fault caught. Its row band_covers reads the smaller distance by which the band at the corner's code reaches past 2.6 GHz at the two ends of the lock window, with the extracted core, the tank model and the real loads, with the control node held through the filter's 450 ohm and 2 pF.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| band_covers | 2% min | 2.57 | 2.39 | 2.80 | extracted, merged, redrawn core |
| f at the window's ends, MHz | | 2533.3, 2695.5 | 2537.8, 2664.2 | 2527.1, 2729.2 | the same run |
| band_covers, first drawn core | 2% min | 2.43 | 2.23 | 2.83 | clean-clone CI at commit "Tank noise back at 5 ps samples" |

The band moved up by about 0.3% with the redraw, well inside the window, so the fixed capacitor stays at 1.30 pF. Each tank node carries 153.6 fF of extracted wiring (the merged netlist of `make extract` at commit "VCO core redrawn about a mirror axis"), against 150 fF on the first drawn core and the 60 fF that the architecture's section "The drawn core" allows: 64 fF to vss (substrate, the rails and the rings under the tank stacks), 56 fF to tail (the PMOS pair's source stripes beside its drain stripes, and its well), 14.2 fF to the other tank node and 13 fF to the gates. The first cut of the redraw, on the work tree before that commit, had 200.8 and 176.4 fF (Magic's netlist), with 47.9 fF between the tank nodes across the axis, and `doc/failures.md` tells what changed. The 60 fF budget stays on the pending list (tank_wiring). The schematic holds only devices, so the estimate of this wiring sits in the VCO block bench, which the sizing search runs: 139.4 fF from each tank node to ground and 14.2 fF between them. About 3 of the 4% by which the first drawn core ran below the schematic came from the schematic's multi-finger devices, not from the wiring: written with ng, PSP models the fingers as one device with shared diffusions, and the same schematic with its fingers written as m copies read f_lo 2563.3 MHz at tt against 2643.8 MHz (`signoff sim signoff/vco_core.toml vco_band --corner tt --schematic`, the m form in a scratch copy of the project whose `ip/vco_core.sp` was rewritten for the run and not committed). The planted layout fault (one band capacitor drawn at half its area) is a mismatch that `signoff extract` refuses in `make extract`, the step that writes the merged netlist, so the fault is caught by that step. A picture of the layout is in `doc/vco_core_layout.png` (`python3 layout/vco_core.py --png doc/vco_core_layout.png`).

![vco_core layout](doc/vco_core_layout.png)

### Whole loop

The figures below are from `signoff run signoff/meteor_lock.toml` in the clean-clone `.ci/run` at commit "README and pending: the loop's figures with the detector that arms through its reset" with an empty HOME (2026-12-25), and the same `signoff sim` runs on the work tree at commit "Detector flip-flops arm through a reset" read the same. Every bench ran with the merged extracted netlist of the redrawn VCO core and the other blocks as schematics, and the loop and supply benches with trapezoidal integration, a 2 ps step cap and tank noise samples every 20 ps. The sign-off ended in SIGNOFF OPEN with 14 of 25 items met, and every failure is on the pending list with its reason. The phase-noise figure is the VCO block bench's, named below.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| locks_typical, locks | 1 | 1 | 1 | 1 | met |
| locked_frequency | 2598.7 to 2601.3 MHz | 2600.071 | 2600.034 | 2600.003 | met |
| lock_time | 200 ns max | 101.5 | 78.9 | 66.7 | met |
| vctrl_ripple | 3 mV max | 1.60 | 2.65 | 1.75 | met |
| vctrl_ripple_mismatch (5 samples at tt) | 3 mV max | 2.40, 2.05, 2.52, 3.37, 1.44 | | | not met on sample 4 |
| locks_ref_phase (slow, ref from 100, 350, 600 ps) | 1 | | 1, 1, 1 | | met |
| lock_time_ref_phase | 200 ns max | | 176.8, 120.0, 154.4 | | met |
| locked_frequency_ref_phase | 2598.7 to 2601.3 MHz | | 2600.063, 2600.047, 2600.057 | | met |
| vctrl_ripple_ref_phase | 3 mV max | | 2.56, 2.61, 2.57 | | met |
| supply_pushing | 0.2% max | 0.209 | 0.252 | 0.163 | open |
| power (tt only) | 8 mW max | 5.64 | | | met |
| replica_amp_stability | 45 deg min | 65.4 | 68.0 | 65.8 | met |
| bias_startup | 20 ns max | 8.9 | 11.2 | 5.8 | met |
| vco_startup | 30 ns max | 12.5 | 22.0 | 9.8 | met |
| divider_startup | 20 ns max | 1.8 | 3.1 | 1.0 | met |
| phase_noise | -110 dBc/Hz max | -100.2 | | | not met by the VCO; model not built |
| phase_margin, model_agreement | | | | | model not built |

The mismatch samples lock in 54.6 to 96.5 ns. Sample 4 reads 3.37 mV over the last 40 ns and stands on the pending list. Its loop sits at the edge of the detector's dead zone with one partial up pulse a cycle, and its ripple grew from 2.75 mV over the 40 ns that end at 220 ns. The detector's new devices change the order of the mismatch draws, so every sample is a new draw of the whole IP, and the detector before this one read 1.41, 1.94, 2.78, 2.16 and 2.63 mV on its own draws.

The lock time depends on where ref stands when en rises, which no chip sets, so the single figure at each corner holds for the loop bench's own start only (a ref edge 31 ps before en's 50% point). Hold falls at an instant set by the start chain, and the detector's release is not yet timed against ref. Over twelve starts of ref spread across the period at slow (a ref edge 31, 84, 131, 180, 276, 373, 400, 469, 565, 650, 661 and 757 ps before en's 50% point, `signoff sim signoff/meteor_lock.toml loop --corner slow --samples 0 --at ref_delay_ps=N` in copies of the work tree at commit "Detector flip-flops arm through a reset"), the loop locked in 78.9, 178.6, 176.8, 167.8, 157.6, 155.3, 154.4, 144.2, 130.9, 120.0, 117.7 and 84.6 ns, with 2.56 to 2.65 mV of ripple and 2600.03 to 2600.07 MHz. The long ways in slip cycles for about 100 ns, and they settle with vctrl up to 23 mV higher for the same frequency. With typical transistors at 1.08 V and -40 C the loop locked in 122.2 and 107.0 ns with 2.83 mV at the 31 and 131 ps starts (the same runs with `--corner tt --at vdd=1.08 --at temp=-40`). The row's limit of 200 ns is the figure to design against.

Each detector flip-flop arms whenever its input is low, through a reset too, and the reset clears the armed node only while that input is still high. An edge is therefore lost only when it comes within about 250 ps of the later edge of a pair at slow and with slow transistors at 1.08 V and 105 C, and within about 150 ps at tt. Both are under half the 769 ps period, so one order of every pair holds at any phase. These limits come from scratch decks outside the project, not committed: the pfd and pump deck's close-edge case with the moved fb edge swept from 150 to 350 ps, detector and pump as schematics. Before this change the slow corner lost any edge within about 550 ps, and with ref started at 100 ps the loop held a false point with 189.6 mV of ripple (`doc/failures.md`). Near lock the detector still has a dead zone, because its in-phase pulses do not reach the switch thresholds at slow (pending as pfd_in_phase_pulse).

The phase-noise row is not met by the present VCO. The VCO block bench (`signoff sim benches/blocks.toml vco_block --corner tt`, schematic core, on the work tree at commit "Loop bench at slow with the reference started at 100, 350 and 600 ps") estimates -100.2 dBc/Hz at 1 MHz from `.noise` of the tank and core, 10 dB above the row. Almost all of it is the varactor gates' noise through Kvco, with the tank and core at -119.8 dBc/Hz. The phase-domain model that the row names is not built yet.

The loop filter is 450 ohm, 90 pF and 2 pF drawn, from the loop calculation (`python3 -m meteor.loopcalc`, printout in `doc/loop_calc.txt`), which gives it 57.0, 56.9 and 55.5 deg of phase margin at tt, slow and fast on simulated Icp, Kvco and control-node capacitance (schematic core). A 35 ohm follower precharges C1 while en and hold are high, and the divider waits for a precharge-done delay as well as for the tank amplitude. In the loop runs above hold falls 30.3, 39.6 and 25.0 ns after en at tt, slow and fast, with vctrl at 0.396, 0.322 and 0.465 V, and the loop settles at 0.380, 0.337 and 0.380 V.

The supply pushing peak is the VCO's own pushing, about 128 MHz/V at slow, which the detector's dead zone lets stand for some 20 ns after the -50 mV edge, and the filter's crossover of about 14 MHz is slow to pull it back. The supply square starts at 170 ns. The planted cp_amp fault was caught in the same CI run.

### Reference and feedback paths

A supply step moves the delay of the feedback path (div_buf, div2) far more than that of a two-inverter reference buffer, and the loop reads the difference as a phase step. The reference buffer therefore now carries copies of the feedback path's stages behind a delay trim pair. The path delay bench (`make block BENCH=path_delay CORNER=C`, schematic) drives the tank nodes with an ideal 884 mV sine and reads both delays at the corner's supply and 25 mV either side.

| Figure | tt | slow | fast |
|---|---|---|---|
| difference of the two delay changes for 50 mV, ps (budget 3) | 0.98 | 1.88 | 1.30 |
| the same with the first reference buffer, ps | 10.9 | 22.3 | 5.6 |
| tank periods per fb period through the step | 2.001 | 2.002 | 2.001 |

The supply bench with these stages and the extracted core read 0.188, 0.228 and 0.141% at tt, slow and fast with the first filter, and reads 0.209, 0.252 and 0.163% with the present filter on the redrawn core (the runs above).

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

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the sign-off command `signoff`. `signoff` is the project's sign-off and judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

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

Magic writes the drawn core as one device per finger, 325 MOS fingers where the schematic has 14 devices, and a whole-IP run spends most of its time in them. `make extract` therefore writes Magic's netlist with `signoff extract` and then merges each set of parallel fingers (same model, gate, bulk, length, width and pair of diffusion nets, either orientation) into one device with `python3 -m meteor.fingers`. Both configurations name the merged netlist with `extracted`, so the sign-off matches it against the schematic and checks its capacitance against Magic's. The merged device is one finger with m set to the count, not w and ng summed, because PSP models ng fingers as one device with shared diffusions: written with ng, the merged core ran 2.5% above Magic's netlist on vco_band. Magic also puts a shared diffusion's whole area on one finger and writes as=0 on the others, which makes the kit's model recompute their junctions, so the script spreads each net's diffusion area and perimeter over its fingers in proportion to width. Every capacitor and resistor is kept. `-D merged=` on either configuration simulates Magic's own netlist instead.

The loop bench at tt with each netlist of the same layout, with the deck cut to 160 ns while that length was tried (`signoff sim signoff/meteor_lock.toml loop --corner tt --samples 0` on the work tree after commit "Merged extraction of the VCO core", beside other runs; the reltol run is the same deck run by ngspice with both reltol options at 1e-3):

| Netlist | lock_ns | f_avg_mhz | vctrl_ripple_mv | CPU-minutes |
|---|---|---|---|---|
| Magic's, one device per finger | 81.60 | 2600.121 | 3.19 | 34.3 |
| Magic's, fingers kept, diffusion spread (`--spread-only`) | 87.04 | 2600.141 | 3.65 | 37.7 |
| merged | 87.05 | 2600.140 | 3.62 | 15.9 |
| merged, reltol 1e-3 | 87.07 | 2600.137 | 3.73 | 15.5 |

The merge itself moves lock_ns by 0.01 ns, f_avg_mhz by 0.0001% and the ripple by 0.03 mV, against the spread netlist with every finger kept. Magic's netlist as written differs by 5.4 ns and 0.43 mV, and the difference is its as=0 fingers: the 107 varactor fingers that carry as=0 get junctions recomputed by the kit's model, about 0.25 pF more on the varactor node than the layout has. On vco_band the merged core reads 1.2 MHz above Magic's netlist at the window's ends. A looser reltol of 1e-3 gave 146,185 time points against 146,150, so the tolerance does not set the step and stays at 1e-4. The step was set by the tank noise source, whose new sample every 5 ps was a breakpoint (1.1 ps on average).

The tank noise now draws a sample every 20 ps at the same density (flat to 0.04 dB at 2.6 GHz), and the loop and supply decks run trapezoidal integration with the step capped at 2 ps. With 20 ps samples and gear's own step choice (2.6 ps on average) the tank ran about 0.1% slow, which moved the divider's start at slow by one tank period, so that the detector's release missed a ref edge, and the lock time from 78 to 153 ns. The choice rests on these runs of the sign-off's decks as they stood at commit "Layout script: unused helpers" (the GDS of "VCO core redrawn about a mirror axis"), copied and run by ngspice with only the noise interval, the method and the step cap changed (merged extracted core; 250 ns loop runs and 260 ns supply runs; tt unless named; CPU-minutes by ngspice's count, with other runs sharing the cores):

| Noise samples, method, step cap | Points (loop, tt) | CPU-minutes | lock_ns tt / slow | f_avg_mhz tt | vctrl_ripple_mv tt / slow | settled vctrl tt, V | push_pct tt / slow |
|---|---|---|---|---|---|---|---|
| 5 ps, gear, 0.5 ps (reference, loop bench) | 506,414 | 56 | 101.04 / | 2600.0899 | 1.75 / | 0.3795 | |
| 5 ps, trap, 1 ps (reference, loop bench) | 268,464 | 32 | 101.08 / | 2600.0877 | 1.72 / | 0.3796 | |
| 5 ps, gear, 0.5 ps (reference, supply bench) | 552,654 (supply) | 56 | | | | | 0.2089 / |
| 20 ps, trap, 1 ps (reference, supply bench) | 296,268 (supply) | 29 | | | | | 0.2090 / |
| 5 ps, gear, 5 ps (the sign-off until now) | 228,572 | 25 | 101.15 / 78.45 | 2600.0902 | 1.70 / 2.63 | 0.3791 | 0.2087 / 0.2504 |
| 20 ps, gear, 5 ps | 97,210 | 10.5 | 100.27 / 153.14 | 2600.0929 | 1.70 / 3.04 | 0.3836 | |
| 20 ps, gear, 1 ps (slow) | 280,924 (slow) | 28 | / 78.79 | | / 2.62 | | |
| 20 ps, trap, 5 ps | 82,188 | 10 | 100.73 / 80.00 | 2600.1045 | 1.73 / 2.65 | 0.3821 | 0.2264 / 0.2707 |
| 20 ps, gear, 2 ps | 138,292 | 15.5 | 100.79 / 80.33 | 2600.0840 | 1.64 / 2.61 | 0.3815 | 0.2096 / 0.2548 |
| 20 ps, trap, 2 ps (the sign-off now) | 138,292 | 14 | 101.02 / 78.95 | 2600.0844 | 1.66 / 2.63 | 0.3802 | 0.2085 / 0.2541 |

Two rows come from sign-off runs rather than scratch copies: "the sign-off until now" is the clean-clone `.ci/run` at commit "Crossing runs on the redrawn core" (its points from the loop run at tt of the README's redrawn-core table), and the push_pct of "20 ps, trap, 5 ps" is `signoff run signoff/meteor_lock.toml` on the work tree after commit "Layout script: unused helpers" with that setting, whose loop figures equal the scratch runs'. A second noise seed moved the lock time by under 0.2 ns, so the draw does not decide these runs; the step does. Trap with the 2 ps cap reads within 0.06 ns, 0.0002%, 0.1 mV and 0.7 mV of the two loop references at tt and reads push_pct 0.2085% against the supply references' 0.2089 and 0.2090%, where trap without the cap read the pushing peak 8% high. `doc/failures.md` has the runs and the release at slow.

The loop bench runs 300 ns with a 2 ps maximum step and saves only the measured nodes. A 160 ns run was tried and missed the ripple rows at every corner (3.6 mV at tt, 6.4 mV at slow and up to 9.2 mV on the samples), because the loop keeps settling with the 40 ns time constant of R1 and C1 long after it enters 0.1%. A 250 ns run with the present step settings (clean-clone `.ci/run` at commit "README: the step settings tried", 30.6 minutes) read 3.017 mV on mismatch sample 3 against the 3 mV row, with the ripple of each reference cycle still falling from 2.84 to 2.64 mV over its last 40 ns; carried to 300 ns the same deck read 2.78 mV, so the run now ends at 300 ns (`doc/failures.md`). The supply bench steps VDD by +25 mV at 170 ns and by -50 mV at 220 ns in a 260 ns run, and prints push_pct only when the 40 ns before the first edge average within 0.01% of 2.6 GHz, which the slow corner first does over the 40 ns that end at 160 ns. The loop's post script prints no lock_ns, f_avg_mhz, vctrl_ripple_mv or power_mw for a run that did not lock, so that every row that reads them fails there.

CPU-minutes of each bench at tt, one run, measured with `/usr/bin/time` around `signoff sim` (several runs shared the cores, which adds up to about a fifth). Before is commit "Loop calculation names the first filter and the filter as drawn". After is the merged netlist on the work tree while the shorter lengths were tried (160 ns loop, square at 120 ns), and the 250 ns loop figure is `signoff sim signoff/meteor_lock.toml loop` at every corner and sample, eight runs at once:

| Bench | Before: Magic's netlist | After: merged netlist |
|---|---|---|
| loop | about 56 (250 ns) | 15.9 (160 ns), 30.2 (250 ns, eight runs at once) |
| supply | 66.9 (square at 200 ns, 300 ns) | 21.7 (square at 120 ns, 210 ns) |
| vco_start | 12.8 | 3.9 |
| bias_start | 3.2 | 3.2 |
| div_start | 0.2 | 0.2 |
| cp_stability | 0.05 | 0.04 |

The whole `.ci/run` on a clean clone with an empty HOME took 58.5 minutes of wall time on 8 cores at commit "README and pending: the loop's figures with the detector that arms through its reset", with nothing else running beside it, and it passed (pytest 139 passed, meteor_lock SIGNOFF OPEN with 14 of 25 items met, vco_core SIGNOFF PASS). That is past the 45 minutes that the plan holds. Its fourteen whole-IP runs (the eleven before and the three reference phases at slow) took 366 CPU-minutes by ngspice's own count, 24.7 to 27.7 each, in two waves on 8 cores, so the three added runs fit in the second wave and the wall time is set by the time of one run. The same 300 ns loop run at tt, with the same 164,030 time points, took 18.8 CPU-minutes in the clean-clone run at commit "Loop bench carried to 300 ns" (37.3 minutes in all) and 27.6 here, and the cause of that difference has not been found. The three agreement runs and the fractional run that come next would make 18 whole-IP runs, a third wave on 8 cores.

The operating point of the whole IP with the extracted core did not converge at slow (timestep too small after gmin and source stepping). The sign-off's ngspice options add `rshunt=1e12`, a 1 Tohm shunt on every node, which passes about 1 pA and lets it converge.

## Sizing search

`make search` (not part of CI) runs the VCO block bench and the pump block bench at 100 Latin-hypercube samples and 30 held-out samples with another seed, at all three corners. Every sample carries the junction areas that the SG13G2 model computes from w and ng, and the wire-load estimate of 2 fF plus 0.15 fF per um of device width. One tanh network per figure is fitted to the training samples, and an artificial bee colony maximises FoM = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P_VCO / 1 mW) under the constraints of band coverage, start-up margin, tail headroom, pushing and pump mismatch. The chosen point is then simulated. Its record is in `search/` (`samples.csv`, `networks.csv` with the held-out RMSE and R2 of every network, `choice.csv`), written by `meteor/search.py` with the command line in its first line.

The recorded run (`python3 -m meteor.search --workers 5`, then `--from-samples --write --accept-misses` to write the sizes) found no point that meets every constraint. Its best point misses f_lo at tt and slow by 4 and 21 MHz and the tail headroom at slow by 14 mV, and these misses are named beside the sizes in `ip/vco_core.sp`, `ip/cp_core.sp` and `ip/tank_inductor.sp`. The held-out fits are good for the frequencies, headroom, start-up margin and pump mismatch (R2 0.91 to 0.9998) and poor for the phase-noise estimate (R2 0.46) and the pushing at slow (R2 0.84). After the search the tail mirror, the pump topology and the start window were changed, which `doc/failures.md` explains, so the block figures in `search/choice.csv` are those of the searched circuit, not of the present one. Since then the varactor-gate bypass became a transconductance driver, the core got a start kick, the bias block was redesigned, the amplitude detector was added, the VCO was split into its drawn core and its control side, and the fixed tank capacitor was lowered to 1.30 pF on the extracted band. The VCO block bench now places vco_core and vco_ctrl itself, with the design variables on their instance lines, and the search writes the tail width to both cells. With no variable set, all 38 of the bench's figures at tt are the same as before the change (`signoff sim benches/blocks.toml vco_block --corner tt`, schematic core). A deck built by the search's own deck writer with cf alone at 1.60 pF moves f_mid from 2764.45 to 2613.42 MHz at tt. Two samples at tt ran through the search's sampling step. The search itself has not been run again.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the run that covers each.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/crossings.md`: the crossing runs, written by `make crossings`.
- `doc/vco_core_layout.png`: the drawn core, written by `layout/vco_core.py --png`.
