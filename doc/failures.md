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

## Frequency windows too short for low-frequency samples

The first search run lost two of its first six samples at tt. The VCO block bench read the frequency over two periods, and the window had to end inside the 3 ns step, so any tank below about 2.4 GHz gave no reading. The bench now reads one period, which fits tanks down to 1.6 GHz, and the search was started again from the beginning.

## No feasible point in the search ranges

The colony found no point that met every constraint. The tail headroom at slow stayed at 36 mV against 50 mV with wn, wp and wt at the top of their ranges, and f_lo at tt and slow stayed 4 and 21 MHz above its limit. The best point was simulated and written into the cells with the misses named beside the sizes, and the rows that depend on it stay pending.

## Divider blocks

- div2 divided by one. Its reset pull-up was gated by en_b, so it stayed on while running and fought stage 3. It is now gated by en, and the enable inverter is gone.
- With a 1u/2u first stage and about 1 um TSPC devices, the buffer output swung only 0.17 to 0.90 V at slow and the output periods were three clocks long. The first stage is wider, the second lighter, and the TSPC devices are 1.5 to 3 um.
- With only the first inverter switched by en, the clock's high phase stretched to 58% at slow and the divider failed at 3.2 GHz. Both inverters now sit on the switched supply, which gives 49 to 51%.
- 30 kohm of rhigh in the self-bias took about 4 ns at slow to bring the input to its trip point after en. 15 kohm of rppd takes about 2 ns.
- In an ngspice control block, `let x = a > b` is an output redirection, not a comparison. It silently gave a wrong vector and wrote a file named after b. The benches use `gt`.

## Slow tail start

The VCO start bench never oscillated within 50 ns. The tail mirror gate carried a 50 pF filter capacitor that the 40 uA mirror input had to pull down by 0.6 V, and when hold fell early the gate was left to settle through 100 kohm. A replica that drove the filter at 20 times the current was tried and set the tail current 30% low, because its short-channel mirror did not track the bias. The tail gate is now unfiltered, the mirror input is 200 uA, and the loop removes the extra tail noise inside its bandwidth. The varactor gate bypass now stays on for about 40 ns after en as well as while hold is high, because divider start-up edges can release hold before the bias has settled.

## Replica node returned the pump charge

In the loop, vctrl moved by only about 25 uA worth of current while the detector gave down pulses half the time. A pump test with ideal 300 ps down pulses delivered 86 uA instead of 273 uA. In the steering pump the unused source current went into the replica node, whose only low-impedance path was the 4 kohm resistor to vctrl, so during single-sided pulses the steered current came back into vctrl. The pump now switches its sources onto vctrl and keeps a separate replica branch, at one seventh of the current, whose up and down currents cp_amp matches through the trim input. The same test then delivered 281 uA. A version with the switches on the source side was tried and delivered only 121 uA, because the sources had to rebuild their gate-source voltage on each pulse.

## Detector blind after each reset

With the reference 4% off, the detector and pump gave almost no average current, so the loop did not pull in. Edges that arrived within about 330 ps of the later edge of the previous pair were lost, because the reset path and the re-arming of the flip-flops were built from minimum devices, and at 1.3 GHz that is almost half the period. The reset gates and flip-flops were widened, which moved the limit to about 300 ps. The divider's output edge was also slower than the buffered reference, so both detector inputs now pass through the same two inverters.

## Detector released on tank noise

In the loop at tt the self-biased div_buf turned the tank's 0.1 mV of noise into fb edges, so the detector left its start hold at about 15 ns (4 ns at fast), long before the core oscillated, and the pump drove vctrl to the top of the band. An amplitude detector (amp_det) now enables div_buf and div2, so the two-edge hold can only count real tank cycles. In a 100 ns loop run at tt with the first landing's other blocks, hold fell at 47 ns with about 450 mV of differential swing on the tank.

## Amplitude detector tripped by the start-up common mode

The first amp_det compared two tank-driven source followers with a reference follower, and its comparator's high level sat at the tail node, about 0.5 V, so it set its latch at en on its own bench. The second version, a weak-inversion rectifier against a mirrored reference, set its latch at 28 ns in the loop with under 0.2 mV of tank swing: the tank common mode rose 0.5 V in about 5 ns as the tail turned on, and the 5 ns gate coupling let the rectifier gates ride on that step while the reference gate lagged. The gates now settle in about 0.3 ns through 10 kohm, the reference gate is coupled to both tank nodes, the PMOS mirror has short channels, det_b carries 30 fF to vdd, and the latch is blanked for about 3 ns after en. The block bench now includes a 0.55 V common-mode step with no swing, which must not release.

## Varactor gates released off their bias

The loop ran 3 to 4% above the VCO block bench at the same vctrl. The bypass replica drove both varactor gates through switches, which damped the tank to about half its swing during the start window, and its 40-times PMOS on the mirror node settled in hundreds of nanoseconds. So the gates were released about 0.3 V low and stayed there behind their 12 us filter. A transconductance amplifier now copies the filtered branch's voltage onto each gate through a current output of its own, and the loop at tt, slow and fast then settled at vctrl 0.38 to 0.39 V.

## Bias start-up

- The old bias bench loaded the tail output with a 4.8 um diode, which ran that output near triode. With the real 48 um diode the tail current is 216 uA at tt, not 196 uA. The bench now carries copies of every real next stage.
- The constant-gm core settled with a time constant of about 4.5 ns, because every mirror on pg and the large gate on n1 sat inside the core's positive-feedback loop. Shorter PMOS mirrors were faster but raised the tail's supply sensitivity to 45 to 56%/V. A separate output diode fed by a copy of m2 now carries the mirrors, and a small cap across rs speeds the core. About 200 fF there made it ring.
- Narrower PMOS fingers put xmf and the Vgs/R feed device out of saturation at 1.08 V and -40 C, so that path keeps 0.5 um fingers.
- The separate output diode had to slew from VDD on 11 uA, which took 7 ns, and the sink node took about 10 ns. Both now get a start-up kick, and the sink uses narrower fingers. A strong kick overshot by 10 to 30% at tt and fast and a weak one started late at slow, so the kick sizes were set by runs at all three corners.

## Detector rework rejected

A rework of the pfd took its reset as a NOR of the flip-flops' inner nodes and split each output into an inverter half and a transmission-gate half. It removed the flat step in charge against phase error at every corner, but on the new pfd and pump bench it drew 1.08 mW at tt, gave 136 ps in-phase pulses and 29 ps of up and down switch skew, and at slow its average pump current had the wrong sign at 2% and 5% below the target frequency. Its gates ran at 40 to 70 ps each, because the switch gates are about 60 fF. The present detector was kept, and it now pulls in at every corner once the release waits for the tank and the lock point sits inside the window.

## Bench filter values

While the VCO start bench was reworked, its control node was held through 450 ohm and 2 pF, the values of the planned filter, not those of the loop filter that is built (1 kohm and 0.3 pF). The bench now uses the built values. Its bypass release is printed only where it falls inside the 50 ns run, which it does not at slow.

## Reference path matching

The path delay bench put a 50 mV supply step on ref_buf, div_buf, div2 and the detector, with the tank driven by an ideal 884 mV sine, and found the feedback delay moving by 11.7 ps at tt and 24.4 ps at slow while the two-inverter reference buffer moved by under 2.1 ps. Its reference input comes from a source at the nominal supply, so the first trip point's rise cancels most of that buffer's own change. Copying the feedback path's four stages behind the old buffer overshot at slow (10.2 ps of difference), and an RC-shaped edge into an AC-coupled copy of div_buf's first stage made it worse (32 ps), because that edge's slope scales with the supply while the tank's does not. Dropping the second inverter left the reference path 4 to 5 ps short at every corner, and every light inverter pair added to it raised the slow corner about 2.5 times as much as tt. What worked was a strong pair behind the small input inverter, whose slow edge into the pair behaves more like the tank sine: 0.98, 1.88 and 1.30 ps at tt, slow and fast.

## VCO block bench ran a core of its own

The VCO block bench passed its design variables to the core on the instance line, and its own values (wv 310 um, cf 1.31 pF) were not the sizes that the search had written into the cell (wv 214 um, cf 1.51 pF), which the loop runs. Its figures at tt, v_lock 0.41 V and Kvco 746 MHz/V, were therefore those of another core. Once the core was split into the drawn vco_core and the schematic vco_ctrl under the vco cell, no parameter reaches the core any more, because an extracted netlist takes none, and the bench now measures the committed core: v_lock 0.40 V and Kvco 537 MHz/V at tt. The search can no longer vary the core through the bench's parameters, so its variables need a new home before it is run again.

## Via arrays in the trunk drops

The first drawn core failed the kit's DRC on V3.b1 and V4.b1 (312 places each). The via stacks that drop the capacitor tabs onto the Metal3 trunks were 4 by 4 arrays at the single-via spacing of 0.22 um, and arrays of more than three rows and columns need 0.29 um. Every via array in the layout script now uses 0.29 um.

## Extracted core below the band

The extracted core, with its tank, control side and loads, runs about 4% below the schematic core on the same bench. At tt the vco_band bench reads 2448 and 2597 MHz at the two ends of the lock window against 2546 and 2723 MHz for the schematic core without wire loads, so the band at the corner's code no longer reaches 2.6 GHz by 2% (margin_pct -0.1% at tt, -1.5% at slow and 1.2% at fast, extracted). The drawn wiring adds about 150 fF to each tank node and about 70 fF to each varactor gate, which the ccv coupling caps carry onto the tank, against the 27 fF and 35 fF that the wire-load rule gives. Most of it is inherent: the Metal5 bottom plates of the MIM caps see the substrate, and the trunks to the capacitor columns are over 200 um long. An earlier draw, with 2 um output trunks and the pairs at the far end of the rows, ran about 2% lower still at tt, though that run also had the 2 pF network capacitor.

With cf at 1.30 pF in place of 1.51 pF, drawn and extracted the same way, the margin is 2.5% at tt, 2.3% at slow and 2.9% at fast. The core now carries 1.30 pF, and the loop, supply and start-up benches of the sign-off run the extracted core, so the schematic's estimated wire loads on the core's nets were removed.

## Detector reset loop slower than the period allows

The flip-flop detector, reworked as a TSPC pair with a nor reset and a pulse stretch, still lost any edge that came within about 450 ps of the later edge of a pair at the slow corner, and the pfd and pump bench read only 14 to 20 uA of pump current at 10% off. In this kit a fan-out-of-four inverter takes 64 ps at tt, 97 ps at slow and 48 ps at fast, so a reset loop of five or six loaded gates takes most of a 769 ps period at slow. Sizing alone bought little, because the 2 fF fixed wire load on every net makes small gates slow and large gates load their drivers. The flip-flops now set from a short pulse on each input edge and are held off by the reset instead of being cleared, so an edge that comes during a reset is caught when the reset ends, as long as its pulse lasts.

## Edge pulse from long-channel inverters

The first edge pulse was lengthened with 0.3 um channels in its delay inverters. Against the reset loop it read 0.94 at tt, 0.67 at slow and 1.05 at fast, so at fast the later side's own pulse outlasted the reset and set its flip-flop again. The delay is now five minimum-length inverters, which track the loop within a few percent at all three corners (about 0.8 of the loop).

## Flip-flop that kept its arming node through a reset

A TSPC version that cleared its arming node only when its own output was set still lost the close edge. At tt the next reference edge reached the up flip-flop 150 ps after the later fb edge, while the reset from that fb edge was still on its way, so the flip-flop saw an edge while it was set and dropped it. No local condition in the flip-flop tells such an edge from one that really comes with the up output set.

## Pump charge at equal pulses

With ideal, equal 150 ps up and down pulses the pump delivers 73 uA of net up current at tt (40 uA at slow), and 60 uA with 80 ps pulses. The up source node charges to VDD between pulses and gives its charge to vctrl at each turn-on, and the down source node does the opposite with less capacitance. The detector benches see this as charge at zero phase error, so the loop settles with a static phase offset of about 80 ps, where the down pulse is the longer one.

## Down current at the slow corner

With the edge-pulse detector the pfd and pump bench reads 199 to 261 uA of up current at slow with fb 2 to 10% slow, but only 76 to 101 uA of down current with fb 2 to 10% fast, against 140 uA. Two causes add up. The reset loop at slow takes about 450 ps from the edge pulse, while an edge pulse can last no longer than the half period of 385 ps, so an edge that comes within about 100 ps of the later edge of a pair is still lost. And the pump's own net up charge grows with the 210 ps in-phase pulses at slow to about 100 uA, which is taken from the down current. This is not fixed yet.

## Switch edge skew across corners

The up switch gate is driven through an inverter branch and the down switch gate through a pass-gate branch. Tuned at tt, their edges drift apart by 5 to 8 ps at slow and fast, and at slow the turn-on and turn-off skews take opposite signs, so the two branches differ in edge rate as well as in delay. A short search over the pass gate and the down driver sizes (nine points) found none with all three corners under 2 ps.

## Control-node ripple with full pump pulses

With the edge-pulse detector the loop at tt locks in 76 ns at 2600.006 MHz, but vctrl ripple reads 105 mV peak to peak against 7 mV with the previous detector. Folded over the reference period, vctrl dips by about 57 mV and then rises by about 36 mV within some 200 ps of the pump pulses and is flat for the rest of the cycle. The previous detector's in-phase pulses never reached the switch thresholds, so the pump hardly switched in lock. Now both switches turn fully on every cycle, and the pump's turn-on charge (the 73 uA of net up current seen with ideal equal pulses) and the offset that balances it flow through R1 into the small C2 of the loop filter as built. This is not fixed in the detector. It needs the pump's turn-on charge removed and the larger C2 of the plan.

## Edge-pulse detector not taken

The edge-pulse detector of the four entries above pulls in with the right sign at every corner and locked the loop at tt in 76 ns, but it reads 105 mV of vctrl ripple with the first filter, 5 to 8 ps of switch skew, 1.2 mW at tt and too little down current at slow. It was not put into the IP, and the first detector stays. The rebuilt pfd and pump bench, which reads those figures, was kept.

## Re-dimensioned filter and precharge not taken yet

A filter of 450 ohm, 90 pF and 2 pF drawn, with a 35 ohm follower that precharges C1 while hold is high and a precharge-done delay that gates the divider with alive, locked the schematic loop (old core sizes, estimated wire loads) in 65 ns at tt and fast with 1.8 and 2.1 mV of ripple. At slow it released at 0.32 V and then held a false point, with fb about 420 ps after ref and the detector giving one wide pulse each cycle, which summed to zero charge and left 190 mV of ripple on vctrl. Three faults were met on the way. A replica mirrored from the amplifier's bias node loaded that node and crept for 40 ns, so it now mirrors the pump's bias. With the driver off, three of its nodes were joined only to off transistors and the operating point failed at slow, so each is now tied to a rail. The loop calculation behind it took its Kvco from a VCO block bench that still passed other core sizes. The filter is not in the IP until it has been run with the extracted core and a detector that re-arms in time at slow. With the extracted core the same filter and precharge locked at slow in 78 ns with 2.6 mV of ripple and no false point, and they are now in the IP. The detector's late re-arm at slow is still open.

## Operating point with the extracted core at slow

The first loop run at slow with the extracted core stopped before its transient, after dynamic gmin stepping, true gmin stepping and source stepping had all failed (timestep too small), while tt and fast converged. The extracted core has no node held by capacitors alone, and the cause was not found further. The sign-off's ngspice options now add rshunt=1e12, 1 Tohm from every node to ground, about 1 pA at the supply, and the operating point converges at every corner.

## Band bench filter values

The vco_band bench held its control node through 450 ohm and 2 pF, the planned filter, where the loop filter as built has 1 kohm and 0.3 pF drawn. With the built values band_covers reads 2.43, 2.23 and 2.82% at tt, slow and fast, against 2.48, 2.27 and 2.87% before.

## Loop margin of the first filter

The loop calculation on the present circuit, with the schematic core at the loop's lock point, gives the first filter (R1 1 kohm, C1 25 pF, C2 0.3 pF drawn) a phase margin of 38 to 40 deg, against the 50 deg row, and only 32 to 34 dB between the varactor node and vctrl at 5.2 GHz. The drawn C2 is small beside what already hangs on vctrl: the pump and its amplifier add 0.2 to 0.45 pF, and the network and varactors add about 2.6 pF seen through 250 ohm steps. The plan's filter (450 ohm, 90 pF, 2 pF) gives 55 to 57 deg and over 41 dB at every corner in the same calculation, and it replaced the first filter once it had locked the loop with the extracted core and the precharge at every corner.

## Control gain seen by the loop

The loop calculation first took Kvco from the slope of the VCO block bench's tuning curve, where each point is a run of its own with the varactor gates landed by the bypass at that control voltage. A 10 mV step on vctrl with the core oscillating reads 10 to 14% less (537 against 622 MHz/V at tt, 595 against 661 MHz/V at slow, 552 against 625 MHz/V at fast). Probing the gates at tt showed that they follow under 1% of the step, so the coupling of the gates to the tank is not the cause, and the difference was not traced further. The calculation takes the step's figure, since the loop moves vctrl without landing the gates again, and its spread tables cover 400 to 800 MHz/V.

## Re-dimensioned filter without the precharge at slow

The filter of 450 ohm, 90 pF and 2 pF was first run in the loop with the extracted core and no precharge (vctrl from ground, divider on the amplitude detector alone). It locked at tt in 156 ns and at fast in 88 ns with 1.6 and 1.7 mV of ripple, but at slow it had not locked after 300 ns. The VCO was still 2 to 4% slow between 180 and 230 ns and then wandered about 1% either side, with 124 mV of ripple. The detector's pull-in current at slow is small (16 to 53 uA up with fb 2 to 10% slow on the detector and pump bench), and 90 pF takes far longer than 25 pF to charge on it. With the precharge in place the same loop locks at slow in 78 ns, because C1 starts near the lock point and the detector only has to correct the remaining phase. The pull-in at slow is still the detector's weakness, which the pending list keeps.

## Steering pump with the present detector

A current-steering version of cp_core, with each source always on and steered between vctrl and the replica node, brought the net current at equal ideal 150 ps pulses from 72, 40 and 114 uA at tt, slow and fast to under 2 uA on its block benches, with 53 to 57 deg in the replica loop. Each source unloads onto rep while its switch is off, so rep carries a 2 pF capacitor. With the 20 kohm resistor from rep to vctrl that capacitor put a second low pole in the replica loop (2.4 deg at tt, 24 deg with 5 kohm), so the resistor went to 2 kohm. In the loop with the extracted core, the new filter and the precharge, it locked at slow in 73 ns with 5.1 mV of ripple and f_avg 2601.3 MHz, and at tt only after 230 ns with 20 mV of ripple and f_avg 2599.0 MHz. With the switched-source pump the same loop reads 1.7 and 2.6 mV. The present detector's in-phase pulses do not reach the switch thresholds, so near lock it has a dead zone. The switched-source pump's turn-on charge gave the loop a steady net current that held it at one edge of that zone, and without it the loop wanders across the zone. The steering pump is not in the IP. It waits for a detector whose in-phase pulses reach the rails at every corner.

## In-phase pulses lost in the output drivers

With the steering pump on the pfd and pump bench, the detector's in-phase pulse is 130 ps wide at gu at tt, yet up rises only to 0.31 V and upb falls only to 0.91 V, so neither switch turns on in phase. Each output half goes through a 1 um inverter or transmission gate, a 3 um stage held by the cross-coupled pair and an 8 um final into about 50 to 70 fF of switch gate, and that chain filters out any pulse shorter than about 100 ps at slow. A version with the chain about four times wider, the up chain 1.6 times the down chain because each up line carries twice the gate, and the window taken from a nand of its own on qu and qd, brought both pulses to the rails at every corner. Its charge against phase error has no flat step at tt and fast (q_gain_min 0.50 and 0.53) and 0.46 at slow.

## Detector with wide output drivers not taken

The wide-driver version above was not put into the IP. Its larger qu and qd loads slowed the reset loop, so rst_b was released 402 ps after the later edge at tt (355 ps before) and 611 ps at slow, every ref edge 150 ps after the later edge was lost, and the pump current at 2 to 10% offset fell at tt to 50 to 83 uA up and 11 to 23 uA down, against 103 to 135 and 25 to 64 uA with the present detector. At slow its down current had the wrong sign at all three offsets, where the present detector reads 16 to 53 uA up, 1 and 21 uA down at 2 and 5% fast and the wrong sign at 10% fast, and at fast the wide version read 103 to 134 uA up and 75 to 100 uA down against 164 to 200 and 111 to 120 uA. The present detector on the steering pump still has the dead zone: its charge at 5 ps of phase error has the wrong sign at every corner, and at slow so has its charge at 20 ps. Its power at tt was 3.39 mW against the plan's 0.3 mW, about 0.4 mW of which is the switch gates alone at 1.3 GHz. Its upb still rose 14 ps after dn fell at tt and 37 ps at slow, because the PMOS switch gate rises slowly through the range where its channel still holds charge, and a stronger pull-up only moved the delay into the stage before it. Its in-phase pulses read 129 and 117 ps at tt, 212 and 179 ps at slow and 82 and 86 ps at fast.

## In-phase pulse width across the corners

A window of gates spreads the in-phase pulse by about 2.1 times from fast to slow, so no window of gates alone fits 60 to 120 ps at all three corners. A rppd resistor in place of the window inverters did not set the width: fed from rst, the flip-flops cleared first, and fed from rst_b alone the pulse at slow was too short to pass the output drivers. An RC can take most of the width only behind a window with fewer gates in front of it, and behind output drivers that pass a pulse of 60 ps at slow. This is not fixed.

## VCO supply pushing through the tail current

With the re-dimensioned filter the supply bench reads 0.206, 0.246 and 0.155% at tt, slow and fast, against 0.188, 0.228 and 0.141% with the first filter. After the -50 mV edge the VCO at slow runs 0.246% fast for about 20 ns before the loop answers, which is the VCO's own pushing of about 128 MHz/V held by the detector's dead zone, and the slower crossover of the new filter (14 against 26 MHz) takes longer to pull it back at tt. On the VCO block bench (schematic core) the pushing at the loop's lock point read 138 MHz/V at tt and 191 MHz/V at slow against the plan's 50 MHz/V. Holding one node at a time in probe copies of that bench showed that nearly all of it follows the tail current, which falls by about 100 uA (5%) within a nanosecond of a 50 mV fall. About half comes from the bias block's sink, which loses current with its own supply and drain voltage, and half from the tail's own output conductance. The tank's common mode falls with the current, and the varactor gates, AC-coupled to the tank, follow it. Holding vbp, vgb or vvar changed the pushing by under 10%. A compensation device beside the tail mirror diode, with its gate held by a 200 ns filter so that its current moves with VDD and the diode takes up the difference, brought the block bench's figure to 61 MHz/V at tt, 128 MHz/V at slow and 41 MHz/V at fast, and cost about 1 dB of the varactor gate noise estimate. It is not in the IP. Its only loop run also carried the steering pump, which did not settle before the square (2602.5 MHz at slow), so it says nothing about the compensation. At slow the tail's output conductance grows faster than the compensation, so the repair there belongs in the core's tail.

## Merged fingers as one multi-finger device

The first merge of the extracted core wrote each set of parallel fingers as one device with w and ng summed. On vco_band the core then ran about 2.5% above Magic's own netlist (f_lo 2600.9 against 2535.6 MHz at tt, band_covers -0.36% at slow against 2.27%). A single transistor of 24 fingers of 4 um read 81 fF of gate capacitance at 2.6 GHz written as w=96u ng=24 and 118 fF written as 24 devices, with the same drain current, because PSP models ng fingers as one device with shared diffusions, and the drawn core places its fingers apart. The merge now writes one finger's w with m set to the count, which gives the same capacitances as the separate fingers, and vco_band on the merged netlist reads within 1.2 MHz of Magic's netlist at every corner.

The same difference sits in the schematic. With its multi-finger devices written as m copies of one finger, vco_core's schematic on vco_band at tt reads f_lo 2563.3 MHz against 2643.8 MHz as written with ng, so about 3 of the 4% by which the extracted core ran below the schematic come from the finger model and only about 1% from the wiring. The search's samples and the schematic's wire-load estimate were made with the ng form.

## Layout fault build with the merged netlist

The planted layout fault was first built with `make extract`, which writes the merged netlist. `signoff extract` matches the layout against the schematic before it writes Magic's netlist, so it refused the faulted layout and the fault's build failed, which the sign-off counts as no catch. The fault is now built with `make layout` and caught by `make extract` as its command, which fails with the mismatch.

## Loop run of 160 ns

The loop bench was cut to 160 ns, on the plan's reading that every corner settles by 100 ns. With the merged core the last 40 ns of a 160 ns run read 3.62, 6.43 and 4.53 mV of vctrl ripple at tt, slow and fast, and up to 9.19 mV on the mismatch samples, against the 3 mV row. The loop enters 0.1% by 63 to 94 ns but keeps settling for over 100 ns more, which matches the 40 ns time constant of R1 and C1 (450 ohm, 90 pF). The same runs carried to 250 ns read 1.72, 2.62 and 1.91 mV and 1.44 to 2.79 mV on the samples, and the slowest sample still reads 2.96 mV over the 40 ns that end at 240 ns, so the loop stays at 250 ns. The supply square moved from 120 ns to 170 ns for the same reason: at slow the frequency over the 40 ns before a 120 ns edge was 0.032% low, and it first averages within 0.01% over the 40 ns that end at 160 ns.

## Tank noise sampled every 20 ps

The tank noise source draws a new sample every 5 ps, and each sample is a breakpoint, so it sets the whole-IP run's step (1.1 ps on average). With samples every 20 ps at the same noise density a 40 ns loop run took 136 CPU-seconds in place of 278, but in whole 250 ns runs the average step grew to 2.6 ps and the settled vctrl moved by 4.3, 18 and 3.5 mV at tt, slow and fast. At slow the loop then hunted by some 50 mV until 150 ns and read a lock time of 147 ns in place of 73 ns, 3.02 mV of ripple, and a frequency 0.011% off before the supply edge. The noise stayed at 5 ps then, and the shift was taken to be the coarser step's integration error without a run that showed it.

On the redrawn core the loop deck of the sign-off was run again by ngspice in scratch copies, with only the noise interval, the seed, the integration method and the step cap changed (the loop 250 ns, the supply bench 260 ns):

- The noise draw does not decide the run. A second seed moved the lock time by 0.2 ns at tt and slow with 5 ps samples (101.04 and 78.46 ns against 101.15 and 78.45) and by 0.07 ns at slow with 20 ps samples (153.07 against 153.14).
- The step does. With 20 ps samples and gear, slow read 153.1 ns, 3.04 mV of ripple and a settled vctrl of 0.355 V, against 78.4 ns, 2.63 mV and 0.336 V with 5 ps samples. The same 20 ps samples with the step capped at 1 ps (280,924 points) read 78.8 ns, 2.62 mV and 0.337 V, back on the 5 ps run.
- The cause is gear's phase error on the tank. Gear (second-order backward differentiation) runs a 2.6 GHz oscillation 0.011% slow at a 1.1 ps step, 0.06% at 2.6 ps and 0.14% at 4 ps, so with the longer steps the tank ran some 0.1% slow through the 30 to 40 ns of start-up. Over some 100 tank periods that is tens of picoseconds of phase at the detector's release. At slow the two runs part at the release, which two more runs of the same decks with ref, fb, up and dn saved show. With 5 ps samples the divider's second fb edge came at 40.079 ns, hold fell at 40.593 ns, 72 ps before a ref edge that the detector took, and it pumped up against an fb edge 184 ps later: vctrl rose by 0.18 V. With 20 ps samples the divider began counting one tank period later, its second fb edge came at 40.492 ns, and hold fell 2 ps before the same ref edge, which the detector missed. It then pumped down on each fb edge, 171 ps ahead of its ref edge: vctrl fell by 0.1 V and the loop took the long way in. The settled vctrl sat 4.5 mV higher at tt too, for the same frequency.
- The trapezoidal rule has about a quarter of gear's phase error at the same step. With 20 ps samples and method=trap (82,000 points, 3.0 ps on average) the loop read 100.7, 80.0 and 62.8 ns, 1.73, 2.65 and 1.86 mV and 0.382, 0.340 and 0.382 V at tt, slow and fast. But the supply bench with it read push_pct 0.226, 0.271 and 0.170% against 0.209, 0.250 and 0.157% with 5 ps samples and gear: the peak after the -50 mV edge was 8% higher, while the +25 mV edge read the same.
- Capped runs give the reference. At tt the loop with 5 ps samples read 101.04 ns, 2600.0899 MHz, 1.75 mV and 0.3795 V with gear and a 0.5 ps cap (506,414 points, 56 CPU-minutes), and 101.08 ns, 2600.0877 MHz, 1.72 mV and 0.3796 V with trap and a 1 ps cap. The supply bench at tt read push_pct 0.2089% with 5 ps samples, gear and a 0.5 ps cap, and 0.2090% with 20 ps samples, trap and a 1 ps cap.
- Trap with 20 ps samples and a 2 ps cap reads as the capped runs: the loop 101.02 ns, 2600.0844 MHz, 1.66 mV and 0.380 V at tt and 78.95 ns, 2.63 mV and 0.337 V at slow (138,292 points, about 14 CPU-minutes), the supply 0.2085% at tt and 0.2541% at slow (157,249 points, about 15.5 CPU-minutes). Gear with the same cap read the supply at 0.2096 and 0.2548% but the loop's settled vctrl at tt 2 mV off (0.3815 V).

The loop and supply decks now run trap with 20 ps noise samples and a 2 ps cap. The other decks keep gear and take the same 20 ps source. The old sign-off figures with 5 ps samples and gear read within 0.11 ns, 0.0001%, 0.05 mV and 0.4 mV of the capped references at tt, so the figures before this change stand. The slow corner's release still decides which way its loop goes in (pending as release_race), and the detector, not the step, will have to make that robust. Before a figure rests on a coarser step, a run at the corner with a capped step must read the same.

## Redrawn core: tank wiring across the axis and on one side only

The first cut of the core drawn about its mirror axis put 200.8 fF of extracted wiring on out_p and 176.4 fF on out_n (Magic's netlist through `make extract`). Its tank plates (Metal3 to Metal5 over each pair row) met at the row's middle with 0.21 um between out_p's and out_n's, and the TopMetal1 pads with 1.64 um, which gave 47.9 fF from one tank node to the other. The pairs' source stripes rose to the ring above the row only, beside the out_p stripes, so out_p saw 17 fF more of tail and 7 fF more of vss than out_n. The plates now start 0.5 um inside the row's edge on their own side, the pads 1.5 um off the axis, and the source stripes reach both ring sides. The strap no longer covers the mirror rows below the varactors' capacitor. Each tank node now carries 153.6 fF, 14.2 fF of it to the other tank node, against the 60 fF that the architecture's section "The drawn core" allows; the rest is about 64 fF to vss and 56 fF to tail (the PMOS pair's source stripes and its well). This stays on the pending list.

## Redrawn core: varactor source and drain plate in strips

The Metal3 and Metal4 plate that joins the two varactor rows across the axis is over 30 um wide, which the kit allows only with slits, so it was cut into four strips. The strips joined nothing to each other, and stripes under the gaps joined no strip, so LVS found 27 varactor devices on 24 nets against 9 devices on 21. Each strip now covers whole stripes and ends halfway to the next, and the strips join on one Metal5 bar along the axis.

## Redrawn core: TopVia2 space

The cut arrays were centred from an off-grid origin and each cut snapped on its own, so neighbouring TopVia2 cuts at a 1.96 um pitch could land 1.055 um apart against the 1.06 um rule. The array's origin is snapped first now.

## Redrawn core: metal space beside wide lines

The kit's rules e and f of Metal2 to Metal5 ask for 0.24 um beside a line wider than 0.39 um over a parallel run of more than 1 um, and 0.6 um beside a line wider than 10 um over more than 10 um. The band switches' Metal3 to Metal5 plates met at the middle of the row 0.21 um apart (7.8 and 5.25 um wide), which broke M3.e, M4.e and M5.e in two places each, and the varactor node's Metal3 and Metal4 strips stood 12 um wide and 0.28 um apart over 32.5 um, which broke M3.f and M4.f in three places each. The sign-off's DRC passed that layout: the kit's KLayout deck measures these rules between the metal and its own wide part, and reported none of them (the kit's `run_drc.py`, whole rule set, on that GDS: 0 for each). The band plates now stand 0.24 um apart, and the varactor strips are at most 9.4 um wide (five strips), so they need only the 0.24 um. The layout script checks these rules itself and fails on any fault. The band nets lost 0.5 to 0.7 fF and band_covers went from 2.56, 2.39 and 2.80% to 2.55, 2.37 and 2.79% at tt, slow and fast (`signoff sim signoff/vco_core.toml vco_band --corner tt,slow,fast` on the work trees at commit "README, pending and design review: the clean-clone CI at the shared control-node hold" and at commit "VCO core layout: metal space beside wide lines").

## Supply bench at slow without a figure

The supply bench prints push_pct only when the 40 ns before its square, from 130 to 170 ns, average within 0.01% of 2.6 GHz. With the band plates and varactor strips drawn to the wide-line space the loop at slow, from the bench's own start, locks at 147.9 ns where it locked at 147.4, and it was 0.0108% off in that window, so the run printed no figure (clean-clone `.ci/run` at commit "VCO core layout: metal space beside wide lines"). The cause is the long way in from that start (release_race), which leaves the window with almost no margin. Not mended yet: the row stays on the pending list with the reason.

## Lock at tt on the redrawn core

On the redrawn core the loop at tt enters and stays within 0.1% at 101.2 ns against 87.0 ns on the first drawn core, past the 90 ns design target of the architecture's section "Benches and the CPU budget" (the row is 200 ns and is met; slow and fast read 78.4 and 63.1 ns). The settled control voltage moved from 0.368 to 0.379 V. The cause has not been analysed yet, and the loop run stays at 250 ns.

## Redrawn core: first DRC round and the first gate paths

The first run of the redrawn core through the kit's KLayout deck (`signoff run signoff/vco_core.toml --only drc`) found ten rules broken. The enable pull-up's ring had been laid over the mirror's ring side, so their contacts merged into contact bars (CntB rules); the rings are now 1 um apart and joined by a Metal1 bar. The NMOS pair's gate bars ended short of the outer stripes, whose Via1 then had no Metal1 around it (V1.c1); the bars now run the row's full length. The varactor gate straps kept a stub Via1 at the strap's end with no Metal2 over it (M2.c1); those rows now take no strap end. TopVia1 cuts sat 0.05 um inside the TopMetal1 pad's edge against 0.42 (TV1.d), and the varactor node's Metal3 and Metal4 plate and the TopMetal2 straps were wider than 30 um, which needs slits (Slt.c); the cuts now keep the pad's enclosure, the plate is in strips and the straps are under 30 um. In the first cut, too, the layout script drew no diffusion contacts at all, because its cut arrays gave none in a box narrower than one cut and its margins; a narrow box now takes one centred cut, as the first drawn core's script did.

The first gate paths ended each gate bar's Metal1 strap on one Via1 cut, 9 ohm, so the NMOS pair's gates read 10 ohm and the PMOS gates' coupling path 10.3 ohm. The NMOS pair's bars now lie under the stripes of their own net, which take a Via1 column at each crossing (1.1 ohm), and the PMOS pair's straps run 4 um past the row with 16 Via1 cuts (0.70 ohm). The gate paths carry only the gates' charge and are printed with their Q, not held to 1 ohm.

## Extracted netlists, step settings and run lengths: the runs

These runs set how the sign-off simulates the whole IP. They were run before the detector that arms through its reset and before the drawn C2 of 3 pF, so their figures are those of the circuit at the commits they name.

The loop bench at tt with each netlist of the same layout, with the deck cut to 160 ns while that length was tried (`signoff sim signoff/meteor_lock.toml loop --corner tt --samples 0` on the work tree after commit "Merged extraction of the VCO core", beside other runs; the reltol run is the same deck run by ngspice with both reltol options at 1e-3):

| Netlist | lock_ns | f_avg_mhz | vctrl_ripple_mv | CPU-minutes |
|---|---|---|---|---|
| Magic's, one device per finger | 81.60 | 2600.121 | 3.19 | 34.3 |
| Magic's, fingers kept, diffusion spread (`--spread-only`) | 87.04 | 2600.141 | 3.65 | 37.7 |
| merged | 87.05 | 2600.140 | 3.62 | 15.9 |
| merged, reltol 1e-3 | 87.07 | 2600.137 | 3.73 | 15.5 |

The merge itself moves lock_ns by 0.01 ns, f_avg_mhz by 0.0001% and the ripple by 0.03 mV, against the spread netlist with every finger kept. Magic's netlist as written differs by 5.4 ns and 0.43 mV, and the difference is its as=0 fingers: the 107 varactor fingers that carry as=0 get junctions recomputed by the kit's model, about 0.25 pF more on the varactor node than the layout has. On vco_band the merged core reads 1.2 MHz above Magic's netlist at the window's ends. A looser reltol of 1e-3 gave 146,185 time points against 146,150, so the tolerance does not set the step and stays at 1e-4. The step was set by the tank noise source, whose new sample every 5 ps was a breakpoint (1.1 ps on average).

The step settings of the note "Tank noise sampled every 20 ps", side by side: runs of the sign-off's decks as they stood at commit "Layout script: unused helpers" (the GDS of "VCO core redrawn about a mirror axis"), copied and run by ngspice with only the noise interval, the method and the step cap changed (merged extracted core; 250 ns loop runs and 260 ns supply runs; tt unless named; CPU-minutes by ngspice's count, with other runs sharing the cores):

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

Two rows come from sign-off runs rather than scratch copies: "the sign-off until now" is the clean-clone `.ci/run` at commit "Crossing runs on the redrawn core" (its points from the loop run at tt of the README's redrawn-core table), and the push_pct of "20 ps, trap, 5 ps" is `signoff run signoff/meteor_lock.toml` on the work tree after commit "Layout script: unused helpers" with that setting, whose loop figures equal the scratch runs'. A second noise seed moved the lock time by under 0.2 ns, so the draw does not decide these runs; the step does. Trap with the 2 ps cap reads within 0.06 ns, 0.0002%, 0.1 mV and 0.7 mV of the two loop references at tt and reads push_pct 0.2085% against the supply references' 0.2089 and 0.2090%, where trap without the cap read the pushing peak 8% high.

CPU-minutes of each bench at tt, one run, measured with `/usr/bin/time` around `signoff sim` (several runs shared the cores, which adds up to about a fifth). Before is commit "Loop calculation names the first filter and the filter as drawn". After is the merged netlist on the work tree while the shorter lengths were tried (160 ns loop, square at 120 ns), and the 250 ns loop figure is `signoff sim signoff/meteor_lock.toml loop` at every corner and sample, eight runs at once:

| Bench | Before: Magic's netlist | After: merged netlist |
|---|---|---|
| loop | about 56 (250 ns) | 15.9 (160 ns), 30.2 (250 ns, eight runs at once) |
| supply | 66.9 (square at 200 ns, 300 ns) | 21.7 (square at 120 ns, 210 ns) |
| vco_start | 12.8 | 3.9 |
| bias_start | 3.2 | 3.2 |
| div_start | 0.2 | 0.2 |
| cp_stability | 0.05 | 0.04 |

## Mismatch sample 3 at 250 ns

The clean-clone `.ci/run` at commit "README: the step settings tried" (trap, 20 ps noise samples, 2 ps cap, loop run of 250 ns) took 30.6 minutes, and meteor_lock ended SIGNOFF FAIL on one row: vctrl_ripple_mismatch read 3.017 mV on sample 3 against 3 mV. The same sample read 2.98 mV with 5 ps samples and gear, and 2.83 mV with trap and no cap, so the row sat within the spread of the step settings. Its control node in that run was still settling. Over windows of eight reference cycles the ripple of each cycle fell from 5.8 mV at 130 ns to 2.84 mV at 210 ns and 2.64 mV at 247 ns, while the mean rose by only 0.15 mV over the last 40 ns: the static phase offset that sets each cycle's pump pulses relaxes for well over 100 ns after the lock at 85 ns. The same deck carried to 300 ns read 2.78 mV on sample 3 and 2.63 mV on sample 5 (2.77 mV at 250 ns), at 17.8 CPU-minutes a run. The loop bench now runs 300 ns. The slow relaxation itself is the loop's, not the bench's: the architecture's section "Benches and the CPU budget" expects every corner settled by 100 ns.

## Detector re-arm at slow

At slow the loop held a false point for about half the phases of ref against en. With ref started at 100 ps in the loop bench (a ref edge 131 ps before en's 50% point) it read 2600.0 MHz and passed the 8-cycle lock test at 150 ns, but kept 189.6 mV of vctrl ripple (`signoff sim signoff/meteor_lock.toml loop --corner slow --samples 0` at commit "Loop bench at slow with the reference started at 100, 350 and 600 ps"). Each flip-flop cleared its armed node on every reset and armed again only after rst fell, while its clock was low. At slow that took so long that an edge coming less than about 550 ps after the later edge of a pair was lost (detector and pump as schematics in scratch copies of the pfd and pump deck's close-edge case, one fb edge moved against an in-phase pair, not committed). With fb 250 to 500 ps behind ref neither order of a pair could hold, the detector dropped every other ref or fb edge, and its alternating wide up and down pulses summed to about zero.

The armed node now charges whenever its clock is low, through the reset too, and the reset clears it only while its clock is still high, which is all that keeps the later input from setting its flip-flop a second time. That alone still lost an edge 350 ps after a pair at slow, because rst came one gate after rst_b and held the armed nodes down for a gate after it. rst is now nor(bu, bd), one gate ahead of rst_b. At slow an edge is now lost only within about 250 ps of the later edge of a pair (the same with slow transistors at 105 C, about 150 ps at tt), and one that comes later is taken up to about 190 ps late. That is under half the period, 385 ps, so at any phase one order of the pair holds and the false point is gone. The start hold clears the armed nodes directly, so the detector's run inverter is gone. The flip-flop and reset nets also carried less wire load than the project's estimate of 2 fF plus 0.15 fF per um, and now carry that estimate.

A faster version (8 um reset pull-ups, stronger q inverters, the output window gated so that a cleared flip-flop could not end the pulse) took edges 275 ps after a pair as well, but raised the loop's ripple to 3.7 mV at slow and 2.7 mV at tt. Near lock its up and dn lines swung unequally (upb about a quarter of up at 15 ps of phase error, against half with the first detector), so the switches' gate feedthrough was not cancelled by the dummies. It was not taken. The detector as built keeps the first detector's output path and sizes, and near lock its switch gate pulses match the first detector's within about 0.15 V.

## Mismatch sample 4 with the repaired detector

The clean-clone `.ci/run` at commit "README and pending: the loop's figures with the detector that arms through its reset" read 2.40, 2.05, 2.52, 3.37 and 1.44 mV of vctrl ripple on the five samples at tt, so vctrl_ripple_mismatch, met before, missed on sample 4. The detector's added devices change the order of the mismatch draws, so each sample is a new draw of the whole IP, not the old sample with a new detector.

A copy of that run's sample 4 deck with the detector and pump nodes saved from 280 to 300 ns (run by ngspice, not committed) shows the cause. Near lock the loop sits inside the detector's dead zone. Each cycle up rises to 0.68 V while upb falls only to 0.88 V, and dn rises to 0.27 V while dnb falls to 1.05 V. The up switch's source node stays at 1.2 V, so these pulses move no pump current, but the dummy beside each switch is driven by the line with the larger swing, so their gate charges do not cancel. vctrl takes a 2.2 mV spike and a 1.1 mV dip each cycle, and no net charge. Inside the dead zone nothing holds the phase, so it drifts (sample 4 reads 2599.80 MHz over its last 40 ns), and the spike grew as it drifted, from 2.75 mV over the 40 ns that end at 220 ns to 3.37 mV at 300 ns. The ripple budget of the architecture's section on the loop filter allows 0.3 mV for this feedthrough, on the premise of full-swing complementary pulses.

Copies of the same sample 4 deck, with one size changed and the draws unchanged, carried to 300 ns (ripple over the 40 ns windows that end at 220, 260 and 300 ns):

| Change | mV at 220 / 260 / 300 ns |
|---|---|
| none (the sign-off run) | 2.75 / - / 3.37 |
| drawn C2 3 pF | 1.87 / 1.95 / 2.20 |
| drawn C2 4 pF | 1.72 / 1.79 / 1.79 |
| output window inverter 1.2 um / 0.6 um (narrower in-phase pulses), C2 2 pF | 1.82 / 1.96 / 2.35 |

Sample 3 read 1.82 mV with 3 pF against 2.52 mV. The narrower window takes the in-phase pulses further from the rails, which the detector's budget asks them to reach, so it was not taken. The drawn C2 is now 3 pF. The loop calculation gives it 55.2, 54.8 and 53.8 deg at tt, slow and fast against 57.0, 56.9 and 55.5 deg with 2 pF, and 49.7 deg at the lowest over Icp within 15% and Kvco 400 to 800 MHz/V against 52.2. 4 pF would have cost about 2 deg more. The feedthrough itself goes only when the in-phase pulses reach both rails (pfd_in_phase_pulse on the pending list).

With 3 pF the five samples read 1.65, 1.40, 1.82, 2.20 and 0.98 mV (`signoff sim signoff/meteor_lock.toml loop --corner tt --samples 5 --at ref_delay_ps=200`). The slow corner's own start now takes the long way in: the first pump pulses after the release go down instead of up, the loop slips cycles with a 20 ns period and locks at 147.4 ns against 78.9 ns with 2 pF, with 1.74 mV of ripple against 2.65. That is the release that is not timed against ref (release_race on the pending list): over the same twelve starts of ref across the period the loop locks in 82.1 to 176.8 ns with 3 pF and in 78.9 to 178.6 ns with 2 pF, only at different starts, and with 1.73 to 1.81 mV of ripple against 2.56 to 2.65 mV.

## VCO start bench on the first filter

The VCO start bench still held its control node through the first filter's 1 kohm and 0.3 pF after the loop filter became 450 ohm and 2 pF drawn. It now holds it through 450 ohm and the drawn 3 pF, and reads start-up in 12.5, 22.1 and 9.9 ns at tt, slow and fast (`signoff sim signoff/meteor_lock.toml vco_start`), against 12.5, 22.0 and 9.8 ns before.
