Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and with a behavioural loop model, and simulated no circuit. A second reading of the plan added cases 14 and 15. Each case below held for the plan as it then stood. The plan was changed for each, no limit was eased, and the last column names the run that covers the case in this project. The VCO, pump and detector block benches are run with ``make block`` while designing and are not part of CI. The other benches named here are rows of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DC cross-coupled complementary stack at 1.08 V and -40 C needs 1.2 to 1.46 V. The tail drops into triode and the VCO does not start, or follows VDD.
     - blocks lock, start-up and pushing at slow
     - Only the NMOS pair is DC cross-coupled. The PMOS pair is cross-coupled through cmim and biased through rppd, so the stack is about 0.85 V. Tail headroom at 1.055 V is a search constraint.
     - ``vco_start`` at slow; ``tail_margin_mv`` of the VCO block bench at slow
   * - 2
     - An NMOS-input replica amplifier needs 0.65 V of input, and a PMOS input reaches only about 0.45 V at slow, so half the lock window has no gain and the down current is lost or doubled.
     - blocks ripple and lock at slow
     - The lock window sits low (0.25 V to VDD-0.58 V). The amplifier has a PMOS input pair with wells tied to sources, and leaves its rail at vctrl = 0 in the pumping-up direction.
     - pump block bench: ``mismatch_pct`` across the window at slow and fast, ``iup_at0_ua``
   * - 3
     - The varactors hang 0.6 to 1.3 pF on the control node. Left out of C2, the phase margin is 39 to 47 deg.
     - blocks phase margin
     - C2 counts the drawn 0.3 pF plus the varactors and their network at each corner's lock point. The filter is Icp 700 uA, R1 1 kohm, C1 25 pF.
     - model bench (not built yet, listed as pending)
   * - 4
     - Tuning 4% either way inside the first window needed a Kvco outside the planned 150 to 400 MHz/V.
     - blocks phase margin
     - Bands tune 3% either way in 2.5% steps, and the loop is designed at 600 MHz/V (400 to 800 MHz/V at lock).
     - VCO block bench: ``f_lo_mhz``, ``f_hi_mhz`` and ``kvco_mhzv`` at each corner with its code
   * - 5
     - The margin holds 50 deg over about 0.3 to 1.5 times the nominal Icp times Kvco, not the 16:1 first claimed.
     - erodes phase margin
     - Icp (25%) and Kvco at lock (40%) get spread budgets of their own, checked per corner.
     - model bench at all three corners (pending)
   * - 6
     - A constant-gm pump current falls to about 0.6 of nominal at slow and cold, and the slew alone then takes 140 ns.
     - blocks lock time at slow
     - The pump current is a constant-gm part plus a Vgs/R part, within 25% over the corners.
     - ``bias_start``: ``i_cp_a_ua`` at the three corners; ``loop`` at slow
   * - 7
     - While cycles slip, the detector delivers (1 - 2 t_reset / T_ref) / 2 of Icp, 0.21 to 0.37, not one half.
     - erodes lock time
     - The reset pulse is capped at 120 ps at slow, and the slew budget uses that average.
     - pfd block bench (``make block BENCH=pfd_block``, not in CI): ``reset_ps`` at slow and fast. Since the reset path was sped up it finds no in-phase pulse at tt, which stands on the pending list.
   * - 8
     - Centring the varactor step through a VDD-derived gate bias makes a 50 mV supply step move the frequency by 0.25 to 0.5%.
     - blocks pushing
     - The varactor gate bias does not depend on VDD, and pushing at slow is a search constraint.
     - ``supply`` at every corner; ``push_mhzv`` of the VCO block bench
   * - 9
     - The tank's 2f0 common mode couples through the varactors into the control node, about 6.7 mV on vctrl through one resistor.
     - blocks ripple
     - A two-section rppd and cmim network inside vco_core attenuates 5.2 GHz by 40 dB or more, with poles at 320 MHz or above.
     - ``loop`` ripple at every corner; ``vvar_2f0_mv`` and ``vctrl_2f0_mv`` of the VCO block bench
   * - 10
     - A 100 kohm test tap into the 1 pF pad draws up to 0.85 uA late in the run and adds about 1 mV of sawtooth.
     - erodes ripple
     - The tap is 1 Mohm or more of rhigh, and the rows read the internal loop-filter node.
     - ``loop``: ``vctrl_v`` and ``vtest_v`` printed side by side
   * - 11
     - ngspice devices are silent in a transient and the tank is symmetric, so the VCO starts late from rounding noise, or never.
     - blocks start-up, lock and lock time
     - Every bench that runs the VCO adds the tank's 4kT/Rp as a seeded trrandom current across the tank.
     - ``vco_start`` at every corner, whose second run without the noise source prints ``quiet_amp_mv``
   * - 12
     - A detector that leaves reset with en sees reference edges long before any fb edge, pumps vctrl to the top and starts the loop from the wrong end of the band.
     - erodes lock time, risks the model agreement
     - The detector stays in reset until div2 has given two fb edges after en.
     - pfd block bench: ``release_ok``; ``loop`` from vctrl at ground
   * - 13
     - The 14 long runs are about 150 CPU-minutes, right at the 30-minute CI aim on 8 cores.
     - erodes the CI budget
     - Only the measured nodes are saved. The loop bench's step count and CPU time at tt are recorded in ``doc/failures.md``.
     - signoff's time per bench; ``tran_points`` of ``loop``
   * - 14
     - A varactor gate bias made by a current into rppd carries thermal noise that moves the frequency with the whole Kvco, about -103 dBc/Hz at 1 MHz for 16 kohm, against the -110 dBc/Hz row. A tank and core ``.noise`` run never sees it.
     - blocks phase noise
     - The gate bias is filtered at about 17 kHz (2 Mohm into the gate coupling caps), and a replica at 40 times the current drives the gates while hold is high and for about 40 ns after en, so the filter still settles at start-up. The VCO block bench prints the whole gate noise (read as gate minus varactor channel) times Kvco, and adds it to the tank noise in the free-running estimate that the sizing search optimises. The phase-noise row itself waits for the model and stands on the pending list.
     - VCO block bench: ``pn_bias_1mhz_dbchz`` and ``pn_vco_1mhz_dbchz``; model bench (pending)
   * - 15
     - A gate bias from a constant-gm current into rppd falls at -40 C while the varactor threshold rises, moving the C-V step to 0.14 V, below the slow window. At fast and hot it moves above the window.
     - blocks band coverage at slow and fast
     - The gate bias is the Vgs of a diode-connected varactor-type NMOS plus a temperature-flat drop of about 0.37 V, so the step tracks the varactor threshold. The search bench includes this bias circuit.
     - VCO block bench: ``f_lo_mhz`` and ``f_hi_mhz`` at every corner with its code

Review of the first landing
---------------------------

The first landing was reviewed as a design review would, reading every netlist, bench and configuration and the loop waveforms at every corner. Its findings, and a second reading of the revised plan (cases 16 to 20), are below. Where the last column names a run, that run was made in this project. The sign-off benches run the extracted VCO core and the block benches the schematic. Rows marked open stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The detector left its start hold on fb edges that div_buf made from 0.1 mV of tank noise, 15 ns after en at tt, so the pump drove vctrl to the top of the band before the core oscillated.
     - blocks lock at tt
     - A tank amplitude detector (amp_det) enables div_buf and div2, so the two-edge hold counts only real cycles. It compares a weak-inversion rectifier on both tank nodes with a common-mode reference, so the start-up rise of the tank common mode does not release it, and it latches until en falls.
     - ``loop`` at every corner prints ``release_ns``, ``release_amp_mv`` and ``release_vctrl_v``; the amp_det block bench (``make block BENCH=amp_det``) prints the release amplitude and a common-mode step that must not release
   * - L2
     - The detector lost edges within about 300 ps of the previous pair and had no in-phase pulse that reached half the supply, so it did not pull in from 4% off.
     - blocks lock at tt
     - Open. Two reworks were tried and not taken. One took its reset from the flip-flops' inner nodes and drew 1.1 mW with pump current of the wrong sign at slow. An edge-pulse detector pulled in with the right sign at every corner, but drew 1.2 mW, had 5 to 8 ps of switch skew and too little down current at slow, and gave 105 mV of loop ripple on the first filter. With the release on tank amplitude, the lock point inside the window and C1 precharged, the present detector locks the loop at every corner. Output drivers four times wider brought the in-phase pulses to the rails but slowed the reset loop past the period, and the plan's current-steering pump, built and measured on its block benches, wanders across the present detector's dead zone in the loop, so neither is in the IP.
     - ``loop`` at every corner; the pfd and pump bench (``make block BENCH=pfd_pump``), which fails on the present detector, stands on the pending list
   * - L3
     - The loop locked at 0.05 to 0.24 V, below the lock window, because the VCO in the loop ran 3 to 4% above the block bench. The varactor-gate bypass replica damped the tank during the start window and settled slowly, so the gates were released about 0.3 V low and stayed there behind their 12 us filter.
     - blocks ripple and lock at tt
     - The bypass is now a transconductance amplifier that copies the filtered bias onto each gate through current outputs, so it neither damps the tank nor leaves the gates off their settled value. The VCO block bench carries the loop's tank loads, and it no longer passes sizes of its own to the core, which it did until the core was split. The band is now checked on the extracted core by band_covers, 2.23 to 2.82% at the three corners.
     - ``loop`` prints ``vctrl_v`` at each corner; VCO block bench band check at each corner (``make block BENCH=vco_block``)
   * - L4
     - The phase margin is about 38 deg with the filter as built (R1 1 kohm, C1 25 pF, 0.3 pF drawn), because the varactor network loads the control node with about 3.6 pF.
     - blocks phase margin
     - The loop calculation (``meteor/loopcalc.py``, printout in ``doc/loop_calc.txt``) on Icp, Kvco and control-node capacitance simulated at each corner with the schematic core gave the first filter 38 to 40 deg and the plan's filter 55.5 to 57 deg. The filter is now 450 ohm, 90 pF and 3 pF drawn (53.8 to 55.2 deg), and C1 is precharged at enable (case 17).
     - the loop calculation; ``loop`` at every corner; model bench (not built yet, pending)
   * - L5
     - Supply pushing is carried by the unequal reference and feedback paths, not by the VCO.
     - blocks supply pushing
     - The reference edge now passes copies of the feedback path's stages (div_buf's second stage on its switched supply, and div2's three-high stack with its output inverter) behind a delay trim pair. The path delay bench reads 1.02, 2.18 and 1.30 ps of difference between the two delay changes for a 50 mV step at tt, slow and fast, where the first reference buffer read 10.9, 22.3 and 5.6 ps, and two tank periods per fb period through the step.
     - the path delay bench (``make block BENCH=path_delay``) at every corner; ``supply`` at every corner, 0.211 and 0.164% at tt and fast with the extracted core and the present filter, no figure at slow, where the loop had not settled to 0.01% before the square (open; 0.188, 0.228 and 0.141% with the first filter)
   * - L6
     - The bias took 64 to 69 ns to settle, and its bench loaded the tail output with a tenth of the real mirror.
     - blocks bias and VCO start-up and lock time
     - The constant-gm core has a ratio of 16 with 1 um channels and a separate output diode outside its loop, start-up kicks act on every reference node, and the bench loads each output with copies of its real next stage.
     - ``bias_start`` at every corner
   * - L7
     - The VCO started from tank noise alone, in 39 to 47 ns and not at all at slow within 50 ns, and its bench left out the divider buffers.
     - blocks VCO start-up and lock time
     - The two output clamps are released about 0.1 ns apart, about 8 ns after en, which kicks the tank differentially. ``vco_start`` carries the amplitude detector, both div_buf inputs and the top-level wires.
     - ``vco_start`` at every corner, with the second run without tank noise (``quiet_amp_mv``)
   * - L8
     - The free-running phase-noise estimate is -100 dBc/Hz at 1 MHz, mostly from the unfiltered tail mirror gate.
     - blocks phase noise
     - Open. The tail gate is to be filtered with a start bypass.
     - VCO block bench noise listing; model bench (pending)
   * - L9
     - The search record described a circuit that had changed after the search, and it found no feasible point.
     - the sizing record does not hold
     - Open. The design variables reach the split core again (the VCO block bench places vco_core and vco_ctrl with them, and the tail width is written to both), and the search is to be run again on the present circuit.
     - ``make search`` record (pending)
   * - L10
     - A block-bench configuration stood in ``signoff/`` although CI never ran it.
     - the CI rule
     - The block benches moved to ``benches/blocks.toml``.
     - ``.ci/run``
   * - 16
     - The two supply paths were budgeted apart, although their sum sets the first reference cycle's error.
     - blocks supply pushing
     - Open. The path part is now under 2 ps at every corner (L5), and the row reads 0.206, 0.246 and 0.155%. The peak is the VCO's own pushing, about 128 MHz/V at slow, which the detector's dead zone leaves standing for some 20 ns. The supply bench does not yet print the VCO's part and the path part beside push_pct.
     - ``supply`` (pending); the path delay bench
   * - 17
     - A precharge ended on an fb edge, not when C1 was charged, and a bias-level driver is far too slow for 90 pF.
     - blocks lock time at slow
     - A source follower of about 35 ohm output resistance, with its gate one replica Vgs above a copy of the pump's bias current in 4.1 kohm, drives C1 while en and hold are both high. The divider, and with it the detector's two-edge hold, waits for a precharge-done delay (en through 100 kohm into 0.36 pF, about 28 ns at tt) as well as for the tank amplitude. Without the precharge the re-dimensioned filter did not lock at slow within 300 ns.
     - ``loop`` prints ``release_ns`` and ``release_vctrl_v`` at every corner
   * - 18
     - A filtered bias node left off its settled value when the bypass opens drifts for microseconds.
     - erodes lock and frequency
     - The gate driver copies the filtered branch onto the gates (L3). The tail gate is not filtered yet.
     - VCO block bench
   * - 19
     - The varactor network and drawn C2 as first planned gave only 33 dB at 5.2 GHz, and 10 ps of complement skew gives several millivolts of ripple.
     - blocks ripple
     - The drawn C2 is now 3 pF, and the loop calculation gives 44.4 to 49.9 dB from the varactor node to vctrl at 5.2 GHz. The switching skew target of 2 ps at the switch gates is still open with the detector.
     - ``loop`` ripple at every corner and on the five samples; the pfd and pump bench (pending)
   * - 20
     - The long runs exceed the 30-minute CI aim once the drawn core, the agreement runs and the faults are added.
     - erodes the CI aim
     - With the precharge every corner locks inside the budget; the loop runs 300 ns for its ripple windows, and the supply square now starts at 170 ns in a 260 ns run. The extracted core is simulated with its parallel fingers merged (D1), which halves a whole-IP run. CI took 58.5 and then 34.8 minutes on 8 cores with the same runs, as the machine's load changed, and the 30-minute aim is not met.
     - signoff's time per bench and the CI time, recorded in ``doc/failures.md`` and the README

Review of the drawn-core landing
--------------------------------

The landing that drew and extracted the VCO core was reviewed in the same way, with the loop and supply waveforms plotted at every corner, and a fresh reading of the revised plan added cases 21 to 25. Rows marked open stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI took 96 minutes (551 CPU-minutes) of the 120 that a landing may take. Magic writes one device per finger, 325 MOS fingers in the core where the schematic has 14 devices, and a loop run with that netlist cost about 50 CPU-minutes. The runs were also longer than the rows seemed to need.
     - blocks the model and fractional-N work
     - ``make extract`` writes Magic's netlist through ``signoff extract`` and merges each set of parallel fingers into one device (``python3 -m meteor.fingers``), and both configurations sign off on that netlist with ``extracted``. The merge writes one finger with m set to the count, because PSP's ng form models shared diffusions and ran the core 2.5% fast. Each net's diffusion area and perimeter are spread over its fingers by width, so no finger carries as=0. A 160 ns loop run misses the ripple rows while the loop still settles, so the loop runs 300 ns (a mismatch sample still settled at 250 ns), and the supply square moved to 170 and 220 ns in a 260 ns run. The tank noise now draws a sample every 20 ps and the two long benches run trapezoidal integration with a 2 ps step cap, which reads as runs capped at 0.5 and 1 ps with about 40% fewer points than the 5 ps noise samples gave. CI took 37.3 minutes, and 58.5 minutes with the detector's repair, whose fourteen runs took half as long again each for the same time points (cause not found).
     - ``tests/test_fingers.py``; the CPU table, the flat against merged figures and the step-setting table in ``doc/failures.md``
   * - D2
     - The tank current runs on 1 um Metal3 trunks of about 190 squares (about 17 ohm) between the pairs and the inductor port, and the varactor gates take about 9 ohm more, which by hand halves the tank's Q. The extraction puts about 150 fF on each tank node, and the core is not mirror-symmetric.
     - the drawn core would not work as simulated
     - ``layout/vco_core.py`` redraws the core about a horizontal mirror axis: the tail mirror, the PMOS pair (finger pairs A B B A), the NMOS pair and the band switches on the axis, out_p's devices and capacitors above it and out_n's below, two TopMetal2 straps 14 to 24.7 um wide over them with the inductor ports at their right ends, every capacitor's top plate on its strap through TopVia2. Each tank stripe rises on Metal2 to Metal3 to Metal5 plates on its own side of the row and through TopVia1 to a TopMetal1 pad under the strap. The script prints every branch's cuts, squares and resistance from the kit's sheet and cut resistances and fails over 1 ohm of wiring: the NMOS pair 0.76 ohm, the PMOS pair 0.34, the fixed capacitor 0.08, band 1 0.52 and 0.59, band 0 0.97, the varactor path 0.29, with the devices' own contacts and gate poly printed beside (0.13 to 0.52 ohm); the tank Q with the inductor's Q of 10 is 9.4, mostly from the varactor path's own gate poly and contacts (its Q about 75), and the straps carry 1.4 mA/um at 19 mA against 16. Each tank node carries 153.6 fF of extracted wiring against the 60 fF budget, which stays pending (tank_wiring); band_covers holds at 2.55, 2.37 and 2.79%.
     - the layout script's printout and ``tests/test_layout.py``; ``signoff/vco_core.toml``; ``loop`` at every corner on the redrawn core
   * - D3
     - The VCO's phase-noise estimate is -99.9 dBc/Hz at 1 MHz at tt against the -110 row, and the varactor gate path, at -100.0, is 19 dB above the tank and core.
     - blocks phase noise
     - Open. The tail gate filtered with its capacitor to vdd, the common mode kept off the varactor gates, a lower floor from the gate resistors, and the C-V step spread so that the local Kvco stays under 700 MHz/V.
     - VCO block bench with its five largest contributors; the model's phase_noise row (pending)
   * - D4
     - The supply row is set by the VCO's own pushing, about 107 MHz/V at tt and 128 MHz/V at slow, which the loop cannot correct within a reference cycle, and then by the detector's dead zone, which leaves the error standing for about 25 ns.
     - blocks supply pushing
     - Open, and taken once every row of the specification is built. VCO pushing under 50 MHz/V at every corner from a stack budget at 1.055 V and -40 C, and a detector without a dead zone.
     - ``supply`` at every corner (pending); the VCO block bench's pushing
   * - D5
     - With fast transistors and worst-case passives the VCO sat at 2320 MHz at vctrl 0 on code 10, and whether any code reaches 2.6 GHz there was not known.
     - risk to lock at a passive crossing
     - ``make crossings`` runs vco_band on every code at the four crossings and names the code that serves each crossing.
     - the band-code table of ``doc/crossings.md``
   * - D6
     - The search record describes a circuit that is no longer in ``ip/``.
     - the sizing record does not hold
     - Open, as L9, on the redrawn core, with the chosen point confirmed on the extraction.
     - ``make search`` record (pending)
   * - 21
     - The CPU budget did not add up at the measured rate of about 0.10 CPU-minutes per simulated ns, and the supply run was the longest of all.
     - misses the CI aim
     - The budget is written from measured CPU times, the longest benches are listed first, and a looser reltol and a coarser noise source were tried side by side. Neither was taken: reltol 1e-3 left the step count unchanged, and the noise source moved the slow corner's lock point.
     - CI time in the README; CPU-minutes per bench in ``doc/failures.md``
   * - 22
     - A short loop run let a corner that never locked pass the lock-time row, because the post script printed the run's length as the lock time, and a mismatch sample stuck at a rail passed the ripple row with a flat vctrl.
     - a row could read met at a corner that never locked
     - The loop's post script prints no lock_ns, f_avg_mhz, vctrl_ripple_mv or power_mw for a run that did not lock, and the supply's prints no push_pct unless the 40 ns before the first edge average within 0.01% of 2.6 GHz.
     - ``tests/test_post.py`` (an unlocked 160 ns run, a sample stuck at a rail, a supply run not settled); ``loop`` at every corner and on the samples
   * - 23
     - The coupling capacitors to the varactor and PMOS gates turn their Metal5 bottom plates to the tank, about 40 fF on each tank node, so the 60 fF rule could not be met, and counting squares alone misses the via and contact resistance.
     - blocks the drawn-core rules
     - The coupling capacitors' top plates go to the tank in ``ip/vco_core.sp`` and in the layout, and their Metal5 bottom plates now load the gates (about 6 to 7 fF from each tank node to vg and gp remain, through fringe). The branch printout counts every cut, contact and square. The tank nodes still carry 153.6 fF, mostly to vss and to the PMOS pair's tail, so the 60 fF rule is not met yet.
     - the layout script's printout; the extracted wiring per tank node in the README (tank_wiring pending)
   * - 24
     - The phase-noise budget held at one Kvco only, although the gate and network parts scale with the square of the local Kvco.
     - erodes phase noise
     - Open. The budget is held at the highest local Kvco in the lock window, under 700 MHz/V with a spread C-V step, and R1 counts in the loop's output noise.
     - VCO block bench parts at every corner; the model's phase_noise row (pending)
   * - 25
     - A cascode or a longer tail channel does not fit at slow, where the tail sits about 36 mV above saturation at 1.055 V and -40 C, and a tail-gate filter capacitor to vss would make the tail follow every supply step.
     - blocks supply pushing at slow
     - Open. A stack budget at 1.055 V and -40 C first, then about 0.1 V won or the frequency's sensitivity to the tail current lowered. The tail-gate filter capacitor goes to vdd.
     - the VCO block bench's pushing at slow; ``supply`` at every corner (pending)
   * - D7
     - At slow, edges within 550 ps of a pair were lost; 190 mV of ripple at half the ref phases.
     - blocks ripple
     - Flip-flops arm through a reset; rst is nor(bu, bd); C2 3 pF against gate feedthrough.
     - ``loop`` at slow, three ref phases; samples at tt
   * - D8
     - The band switches' Metal3 to Metal5 plates stood 0.21 um apart and the varactor node's Metal3 and Metal4 strips, 12 um wide, 0.28 um apart, against the kit's rules M3.e to M5.e (0.24 um beside lines wider than 0.39 um) and M3.f and M4.f (0.6 um beside lines wider than 10 um). The kit's KLayout deck in the sign-off reported none of them.
     - breaks the kit's rules
     - The band plates stand 0.24 um apart and the varactor strips are at most 9.4 um wide. The layout script checks rules e and f of Metal1 to Metal5 itself and fails on any fault.
     - ``make layout``; ``tests/test_layout.py``
