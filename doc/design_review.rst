Design review
=============

The plan was broken against concrete cases before any circuit was drawn, and fixed where a case failed. A second reading of the revised plan added cases S1 to S4, a reading of the first whole-macro cut added R13 to R20, a review of the signed-off first release added R21 to R23 and R29, a review of the quadrature and power-down plan added R24 to R28, a reading of the quadrature mode as built added R30 to R35, a review of the power-down and drawn-reference plan added R36 to R40, and a review of the quadrature release added R41 to R43. Each row gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A count bench started from the symmetric 3.0 V operating point oscillates only from solver residue, and with a short settle the window opens on a divider that is still free-running.
     - high
     - A differential kick of about 50 mV on the tank (a 0.3 pC bench current pulse, because an .ic across the coil forces a large DC current through it), a 50 mV .ic across the divider's master latch, settle 12 in the count bench of the first cut and settle 2 since the varactor gates settle within 100 ns and the bench's operating point holds the reset code, loop gain gm·Rp/2 of at least 3 at slow_hot and code 15.
     - count row at every corner. The count bench prints the tank amplitude when the gate opens (count.amp_gate_v).
   * - R2
     - A model whose fixed capacitance leaves out the pair, buffer input and wiring reads 0.4 to 0.8% high, and filling the gap from the compared run makes the comparison circular.
     - high
     - Fixed capacitance from an .ac of the whole loaded tank, the pair's large-signal capacitance from a driven run, nothing fitted to the compared figure.
     - model_agreement row (model bench, every corner): 0.119% at typical on the drawn core (``signoff sim signoff/gaurix.toml model --corner typ``).
   * - R3
     - Gear integration reads a tank low by (ωh)²/3, and two separate runs with different adaptive steps differ by as much as the pushing allowance.
     - high
     - Trapezoidal integration with a 9 ps maximum step, both push macros in one deck.
     - tests/measure.test case ideal_tank (ideal 5 nH and 6 pF tank within 0.03%). The push bench run with both macros at 3.3 V (make push-null).
   * - R4
     - At slow_cold and 1.0 V tuning the replica node falls with the threshold and the varactor gate to source/drain voltage passes 1.32 V.
     - high
     - Coupling ratio sized for at most 1.25 V there, a third macro at code 0 and 1.0 V in the edges bench.
     - lv_swing row at every corner. The fast-and-hot crossing run (design notes, crossings).
   * - R5
     - At the slow corners half a bank step, one count, target rounding and centring need about 45% overlap, more than the plan gave.
     - high
     - Varactor range of 2.5 LSB at typical and at least 2.0 LSB at every corner.
     - cal_reach row (cal bench, every corner, targets 282 and 267): at least 8.0 MHz (``signoff sim signoff/gaurix.toml cal`` at each corner). The overlap row: 62.7% at typical.
   * - R6
     - A Brokaw cell forced to 1.2 V with one HBT a side drifts and mismatches so far that about half of 30 samples leave the rail window.
     - high
     - vbg at the cell's own zero-TC value, a divider to 1.2 V in the regulator, a 1:8 emitter ratio from repeated single-emitter instances.
     - rail and rail_mismatch rows, 30 samples at every corner.
   * - R7
     - With a PTAT tail the tank amplitude at code 0 and 1.0 V tuning overstresses the varactor at slow_hot and at the fast-and-hot crossing.
     - high
     - Near-ZTAT tail (vbg over rppd) scaled with the bank code, amplitude window 0.35 to 0.45 V single-ended.
     - lv_swing row. The fast-and-hot crossing run (design notes, crossings).
   * - R8
     - No single filter time constant meets both the rail noise limit at the fast corner and the calibration deadline at slow_cold.
     - high
     - 2 us filter for noise, bypassed by an sg13_hv switch while fast_start is high.
     - regulator_noise and startup rows. cal_time row (cal bench, transistor start-up from the 1 us ramp with fast_start as the logic drives it).
   * - R9
     - With 9-bit unsigned differences the search keeps the wrong end code, a target below every band switches all bits, and an asynchronous reset release can split the search state.
     - medium
     - Pair clamped at codes 0 and 15, absolute differences, a tie rule, range_error, reset synchronised in each domain.
     - Logic bench (logic_bench row, ``make logic``) cases for targets 0 and 511, four ties, and reset in every window and in both halves of every gap. The Icarus reset test (logic_reset row, ``make reset``) from unknown and random states, with the clocks running and held.
   * - R10
     - A symmetric core never starts without a kick, and the bandgap's HBT self-heating model stalls at zero current when cold.
     - medium
     - Kick in every run that starts the VCO, selft=0 on the bandgap HBTs.
     - startup row at slow_cold and fast_cold from discharged nodes.
   * - R11
     - Separate push and drift runs at the step R3 needs push CI past its time limit on two cores.
     - high
     - Two macros in one deck, 300 ns runs after the kick (160 ns after the varactor gate resistors settled within 100 ns; since the settling change at code 8 the core, drift and model benches run 200 ns and the push bench 160 ns), the CPU time of one core run recorded first.
     - CI prints each bench's run time, the CPU time of each bench's ngspice runs and the total wall time. doc/design_notes.rst records the core run.
   * - R12
     - A replica follower at 100 mV overdrive moves the C-V centre by 67 mV over temperature, 2 MHz of drift.
     - medium
     - Replica in weak inversion (overdrive under 20 mV).
     - drift row (stretch) at every corner.
   * - S1
     - During a 1 us ramp to 3.6 V the pass device's gate starts at 0 V, so the rail follows vdd far above 1.32 V before the amplifier is biased. The startup row reads the rail only after the ramp.
     - high
     - The pass gate is held at vdd until the error amplifier is biased.
     - Own row startup_peak (startup.vrail_peak_v at most 1.32 V) on both ramps at every corner.
   * - S2
     - The model oscillates at once, so calibration rows can pass while the transistors start too late for the first window, and a window that sees no edges drops its bit.
     - high
     - The cal command simulates the full transistor start-up at each corner and holds the model's div_clk off until that time, failing if it falls after the first window.
     - cal_time and cal_reach rows. The cal bench takes the start-up time from the transistor rail and the oscillator's build-up, holds the model's div_clk off until then, and fails where that falls after the first window (2.52 to 2.54 us against 3.74 to 3.75 us at the four corners).
   * - S3
     - A repeated count can differ by one, so the final pair no longer brackets the target and a false range_error with an end code results.
     - medium
     - The nearer code of the final pair is kept whether or not it brackets the target. range_error only at code 0 or 15 with the count on the wrong side.
     - Logic bench cases in which the second count of a code is one higher than its first, at codes 2, 8 and 14, one of them ending at code 15 exactly on the target.
   * - S4
     - With settle below 32 the fall of fast_start wraps in 8 bits, so the filter can stay bypassed after done.
     - medium
     - fast_start falls at cycle 0 when settle is 32 or less, and is always low after done.
     - Logic bench cases for settle 0, 12, 31, 32, 33, 96 and 255, with fast_start compared on every reference cycle and after done. The count bench runs settle 2.
   * - R13
     - Device stress margin. The largest sg13_lv terminal-pair voltage was 1.314 V at slow_cold, from gate to drain of the bit-2 switch at code 15, whose on-state gate rode 1.16 to 1.27 V on the second-harmonic ripple with the rail at 1.197 V. A rail at the top of its window (1.25 V) puts the same device over 1.32 V.
     - high
     - The on-state switch gates come from a 0.95 V level (vsw) made from the bias current in rppd. The inverters and leg switches on the rail-level code lines are sg13_hv devices, because ct's ripple lifts those lines about 30 mV above the rail. The sel buffer's PMOS went back to sg13_lv for switching speed (design notes, bank switching), and its drain-to-bulk pair is now the worst, 1.265 V from a 1.25 V rail at slow_hot.
     - Locked row core_swing (core alone from 1.25 V, codes 0 and 15, tuning 0.2 and 1.0 V, every corner, extracted core). lv_swing in the edges bench on the whole macro with the extracted core. The crossings run.
   * - R14
     - Off-state bank bias. At code 0 the off bits' bottom plates swung from -0.47 to +0.41 V around 0 V with their gates at 0 V, so the off switches conducted at each negative peak and lowered the tank Q at the top of the band.
     - medium
     - The plate resistors of each bit end on half of its code line, about 0.6 V with the bit off and 0 V with it on.
     - Scratch deck with the first cut's core and the new one side by side at code 0, fast_cold and slow_hot (design notes, "Off-state bank bias"): lowest plate voltage -0.385 to +0.142 V, rectified off-switch current 1.56 to 0.42 uA, large-signal tank resistance 539 to 844 ohm at fast_cold. Pushing row at every corner.
   * - R15
     - Pushing path. The first cut pushed by 132 to 249 kHz/V, while the rail explained about 9 kHz/V.
     - high
     - Traced with one perturbation a core in one deck at slow_hot: the varactor centring level, which is the bias current through a resistor, carried about 318 kHz/V, and the tail and amplitude about -91 kHz/V, both from bias currents that moved 0.9%/V. The bias mirrors' cascodes now take their gate from vdd, so the bias currents move 0.020%/V at most.
     - Pushing budget in the design notes. pushing row at every corner on the extracted core. Own rows rail_line and bias_line (line bench) at every corner.
   * - R16
     - Line rejection. The rail moved 2.65 mV/V (51.5 dB) against the plan's 60 dB, because the Brokaw cell's 1:4 PMOS mirror followed vdd.
     - medium
     - Low-voltage cascodes on both sides of the mirror, with their gate one diode below vdd.
     - Own row rail_line at every corner (0.092 mV/V at most). bandgap_stability, regulator_stability, startup and startup_peak rows. The crossings run.
   * - R17
     - Amplitude window. The tank reached 0.49 to 0.52 V single-ended at fast_cold and code 15, and 0.346 V at slow_hot and code 0, against the plan's 0.35 to 0.45 V.
     - medium
     - Not fixed. After R13 to R15 the stress margin at the top of the rail's window and the amplitude's share of pushing no longer need the window, so no amplitude loop was built. The tail was rescaled for the higher Q at code 0 (34 units and 1.25 units a code step).
     - Amplitude printed by the edges bench at every corner and by the core-alone bench. The window is still missed at the corners (design notes, "Amplitude window").
   * - R18
     - div2 carried a 1% longer master_n load so that a run from the symmetric operating point would leave the metastable state, a bench aid built into the product. With equal loads the typical core run divides only from 1.9e-13 V of solver residue across the master latch.
     - low
     - Equal loads. Every whole-macro bench holds the master latch 50 mV apart at the operating point (an .ic on nodes of div2) and releases it at time zero, as the tank kick starts the tank.
     - Own rows divider (core.div_ratio_error_pct at most 0.1%, every corner) and divider_mismatch (10 samples at typical), from ``signoff sim signoff/gaurix.toml core --corner typ,slow_hot,slow_cold,fast_cold -j 2``. count row at every corner.
   * - R19
     - The edges bench finds every sg13_lv terminal pair from the schematic's node names. Once the core is drawn, the simulated netlist is the extracted one, flat and renumbered, so the scan can cover fewer devices than were simulated without saying so.
     - medium
     - The scan builds its pairs from the simulated netlist (run.sp and cells.spice of the run folder), prints lv_devices, and fails when a vco_core instance holds fewer sg13_lv devices than the schematic or a terminal has no saved vector.
     - tests/measure.test cases stress_* (known worst pair in both orders and both signs, a short device count, an unsaved terminal). edges printed lv_devices = 63, 21 in each macro's extracted core, and the core-alone bench printed lv_devices = 21 (``signoff sim signoff/gaurix.toml edges --corner slow_hot,slow_cold,fast_cold -j 3``, ``signoff sim signoff/vco_core.toml alone --corner typ``). Since the plate pull-downs and the lv sel buffers the core-alone bench prints lv_devices = 33 (``signoff sim signoff/vco_core.toml alone -j 8``).
   * - R20
     - cml2cmos had a vreg port that nothing inside used, carried through the top level.
     - low
     - The port is removed from the cell and its instance.
     - Every whole-macro run since (core, count, edges, push, drift, pn). LVS of any later drawn level.
   * - R21
     - Settling at code 8. At code 8 and 0.6 V tuning the whole macro's frequency still fell through the spans in which the core, drift, push and model benches read it (slow_cold: 851.7 MHz over 80 to 160 ns, 849.74 MHz after about 500 ns), while codes 0 and 15 settled within 40 ns. Against the settled frequency the model read 0.31% high at slow_cold, over the 0.3% limit, and the drift ends read 0.3 to 1.0 MHz wider than they settle.
     - high
     - Three slow nodes were found in 600 ns copies of the core bench's run folder: the varactor gates' mean (through the gate resistors), the centring node vsd (the follower's 6.25 uA against the varactors' rectified current) and the mirror gate pb (its 20 kohm filter against the rail's dip). Gate resistors 1.4 kohm, follower 25 uA, pb filter 5 kohm. The time constant at code 8 fell from about 65 to 20 ns at typ and from about 80 to 27 ns at slow_cold. The core, drift and model benches run 200 ns and read from 120 ns. The model's parameter runs were not changed. The longer runs are paid for by KLU as the solver of the transient benches (design notes, Run time), and .ci/run took 23.2 min on 8 cores, against 35.5 min at commit 0fdd9fc without it (while a scratch run shared the machine).
     - Frequency against time at code 8 in 20 ns slices to 600 ns, typ and slow_cold before and after, slow_hot and fast_cold after (design notes, "Settling at code 8"). Rows model_agreement, core_typical and drift at every corner in the sign-off run of .ci/run at commit dd98982: model_agreement 0.072, 0.100, 0.089 and 0.091% at typ, slow_hot, slow_cold and fast_cold (0.31% at slow_cold against the settled frequency before); core_typical 880.795 MHz at typ, within 0.01 MHz of the core at 600 ns; drift 1.36, 0.86 and 1.41 MHz at typ, slow and fast, met at every corner against 1.5 MHz (2.58, 2.30 and 2.57 MHz read before, 1.98, 1.34 and 2.26 MHz settled). The push bench keeps 80 to 160 ns, and a 600 ns copy of its run at slow_cold read 3.78 kHz/V there against 3.97 kHz/V settled (design notes).
   * - R22
     - Deck rewriting. The model and cal commands changed tb/core.spice's stop time by a literal map of its tran line, which did nothing without a failure once the line changed, and the band deck was written twice with two tuning grids.
     - medium
     - One procedure, ``model::adapt PATH STOP``, adapts a bench for both commands, sets the stop time of its one tran line, and fails without exactly one tran line or one .endc. One band deck (``model::band_deck``) serves both commands.
     - tests/model.test case adapt_no_tran (tests/cases/deck_without_tran.spice with a stop time must fail), with adapt_stop and adapt_without_stop, in make test. The model and cal benches of the sign-off run of .ci/run at commit dd98982.
   * - R23
     - Tuning gain. At code 8 and typical the model's band gives about 4 MHz/V at the low end of the tuning range, 73 MHz/V at 0.5 V and 8 MHz/V at the top, and the datasheet gave no tuning gain, from which a PLL designer sets the loop bandwidth.
     - low
     - The datasheet gives the tuning gain over each 0.1 V step at each corner, at code 8 with the least and largest over the codes, and the vtune range in which calibration leaves the PLL (the largest half bank step and the drift either side of 0.6 V), written by doc/datasheet_tables.py from the model and drift benches.
     - Datasheet section "Tuning gain" from the model and drift benches of the sign-off run of .ci/run at commit dd98982: at code 8 and typ 2.7 MHz/V from 0.2 to 0.3 V, 75.5 MHz/V from 0.5 to 0.6 V and 7.9 MHz/V from 0.9 to 1.0 V; the PLL is left within 0.42 to 0.86 V over the corners (half step 7.6 to 7.8 MHz and drift 0.86 to 1.41 MHz).
   * - R29
     - Make targets on a fresh clone. ``make core`` stopped at once with "there is no file build/layout/vco_core.spice", and so did cal, push, pn and model, because nothing built the extracted core before ``make layout`` or ``make test``.
     - medium
     - Every target that simulates the drawn core (core, cal, model, push, push-null, regnoise, pn, crossings) depends on build/layout/vco_core.spice, whose rule runs the layout build when the netlist is missing or older than the core's sources. A layout run that fails removes the netlist (.DELETE_ON_ERROR).
     - A fresh clone with an empty HOME: a git clone of commit 0fdd9fc with HOME empty ran ``make core``, which drew the core, passed DRC, LVS, extraction and the own rule check, wrote build/layout/vco_core.spice and printed the band table from 982.99 MHz at code 0 to 812.19 MHz at code 15 (5.75 to 6.44 mA), with core_typical, supply_current and divider met at code 8 (880.795 MHz), and exited with 0 after 5.5 min on 8 cores. ``make cal CORNER=slow TEMP=125`` then built the logic's cosim library and the compiled model and printed code 3 for target 282 and code 6 for target 267, done at 7.197 us, reach 16.67 and 8.451 MHz, with cal_time and cal_reach met, and exited with 0 after 2.2 min.
   * - R24
     - Divider top frequency. The added iq_buffer and converter loads were expected to lower the top frequency of the 640 ohm latches to about 0.8 to 0.9 GHz at slow_hot, under the top of the band at the crossings.
     - high
     - No current was added: with every load in place the first-cut latches still divided 2.4 GHz at slow_hot on the schematic, and 1.8 GHz after the resize of R31. Every latch output carries one iq_buffer input and one converter input or its dummy, with equal drawn wiring.
     - Own row div_top in signoff/div2.toml (extracted divider alone at 1.05 GHz, every corner): at most 0.00046% at slow_hot (``signoff sim signoff/div2.toml alone --samples 0 --at fin=0.868e9,1.05e9``). The count row.
   * - R25
     - Clock duty cycle. The LO buffer's 20u/0.13u pair has about 3.4 mV of offset at 1 sigma, which moves the divider's clock crossings and the I/Q phase by about 0.4 degrees at 1 sigma. A bench that drives the divider from a symmetric source cannot see it.
     - medium
     - The LO buffer's pair is 40u/0.26u with smaller shunt caps, so the tank sees the same load (149.9 against 150.5 fF a node at typ). The divider-alone bench drives the divider through the LO buffer's schematic with its mismatch at the corner's smallest tank amplitude. The budget was recomputed from runs (design notes, Quadrature mode).
     - Locked row div_quadrature, 10 fixed-seed samples at each corner (an own row held the corners until the locked row named them). Mismatch in the LO buffer alone moved the phase by 0.04 degrees at 1 sigma at slow_hot.
   * - R26
     - Sleep current from vdd through the bandgap's cascode-gate diode and the start-up's sink.
     - high
     - Foot switches under the cascode-gate diode's rhigh and the start-up's sink, every gate of the cell pulled to its off rail in sleep, the pass gate at vdd and the rail discharged. The pass device's off current is part of the sleep row.
     - Own rows sleep_current (at most 5 uA at every corner), sleep_current_fast_hot (ff, 3.6 V, 125 C) and sleep_current_goal (1 uA, stretch): 0.004 to 0.023 uA at the four corners and 0.41 uA at ff and 125 C (``signoff sim`` of the sleep bench). The fault bandgap_follower_awake reads 77 to 128 uA.
   * - R27
     - Converter in sleep: static inputs leave the self-biased stages drawing class-A current from vdd_dig.
     - medium
     - A pd header on vdd_dig under each converter's first stage and keepers, the gates and first-stage outputs pulled to vss, div_clk driven low (R36).
     - The same rows, with vdd_dig included. The sleep bench reads div_clk at 3 nV to 23 uV in sleep (sleep.sleep_div_clk_v).
   * - R28
     - CI time. The added benches and about 30 added devices in every whole-macro run were estimated at about 33 CPU minutes more, against 28 of the 30 minutes of CI.
     - medium
     - The new benches were costed from measured runs before they landed (design notes, Run time). The quadrature rows run in a deck of their own (quad, 200 ns) rather than in the core bench with its ten samples, div_quadrature runs at one frequency over 40 ns, and the divider's configuration runs beside the other two.
     - CI's printed CPU time of each bench and its wall time: .ci/run at commit 587ae01 took 26.7 min on 8 cores, with 153.2 CPU minutes of whole-macro runs against 118.2 before (design notes, Run time).
   * - R30
     - Mode change. The first iq_buffer switched its tail gates between ibp_div and vss. When quad_en rose, the two gates (about 1 pF) took their charge from the divider's reference line and pulled it from 0.47 to 0.31 V at typ, and div_clk lost cycles.
     - medium
     - The tail gates stay on the reference line in both modes, and a switch in each tail's drain turns the current on and off.
     - Own row quad_toggle (toggle bench, quad_en raised at 70 ns and lowered at 140 ns, every corner, at most 0.5 tank cycles of period error). At slow_cold it read 5.04 tank cycles before the change and 0.24 after (``signoff sim signoff/gaurix.toml toggle --corner slow_cold``).
   * - R31
     - Quadrature budget at 3 sigma. Latch mismatch at 0.13 um lengths gave 0.62 degrees of phase spread at 1 sigma at slow_hot, and the gain ratio reached 0.19 dB in mismatch samples, against the plan's 0.2 degrees and 0.1 dB.
     - medium
     - Every pair and load of both latches has four times its first-cut area (0.36 degrees at 1 sigma on the same seeds). Larger iq_buffer input pairs lost amplitude at slow_hot (0.295 V with 20u/0.26u, 0.322 V with 20u/0.18u against 0.339 V) and were not kept. With equal drawn wiring all terms at 3 sigma add up to about 36 dB.
     - Locked row div_quadrature, 10 fixed-seed samples at each corner on the extracted divider: 45.97 dB at typ and 43.81 dB at slow_hot with the first loads, 43.75 dB at worst (slow_cold) with the 2u/5.2u loads of R42 (``signoff run signoff/div2.toml``).
   * - R32
     - The iq_buffers' own mismatch could escape a row that measures at the divider.
     - medium
     - div_quadrature reads I and Q at the mixer loads after both iq_buffers, and the buffers, converters and LO buffer are simulated with their mismatch.
     - Locked row div_quadrature.
   * - R33
     - Unequal wire estimates. On the schematic the slave outputs carried 20 fF of estimated wiring and the master outputs 16 fF, which gave 0.31 to 0.39 degrees of phase error at every corner.
     - low
     - The drawn divider puts 37.1 fF of wiring on each output, equal within 0.05 fF, and its schematic no longer carries wire estimates.
     - quad_image on the extracted divider: 84.6 dB and -0.006 degrees at slow_hot without mismatch (``signoff sim signoff/gaurix.toml quad --corner slow_hot``).
   * - R34
     - The dummy converter draws class-A current from vdd_dig when its inputs are static: 156 uA at typ and 544 uA at ff, 125 C and 1.32 V, against a 5 uA sleep limit.
     - low
     - The dummy is the same cml2cmos subcircuit as the real converter and gets the same pd gating.
     - The sleep rows of R26, which read the dummy's current with the rest of vdd_dig.
   * - R35
     - The rail rows are shown at the 8 mA full load, while the quadrature mode's rail load was simulated at up to 8.9 mA (fast_cold), and neither mismatch nor start-up was shown at that load.
     - low
     - Own rows at about 10 mA: rail_quadrature, rail_quadrature_mismatch (30 samples at each corner), regulator_noise_quadrature and regulator_stability_quadrature. The startup bench runs the same load between its full and 1 mA loads.
     - Those rows at every corner, and the startup and startup_peak rows.
   * - R36
     - Converter sleep state. With pd pulling only the self-biased gates to vss, each first stage drives its output high, the full vdd_dig sits across each rhigh feedback resistor (about 25 uA each at bcs, 125 C and 1.32 V), the keepers fight their pull-ups and div_clk goes high.
     - high
     - A 20u header on vdd_dig under each first stage and its keepers, with their bodies on the header's node, sg13_hv clamps on the gates, sg13_lv clamps on the first-stage outputs and on the header's node, 54 fF on that node.
     - Own rows sleep_current and sleep_current_fast_hot, and sleep_lv for the stress across both pd edges, which stays unmet at fast_cold at 1.3587 V after three attempts (design notes, Power-down).
   * - R37
     - Reference clock in sleep. 51 flops clocked at 26 MHz with unchanged outputs draw 37 to 44 uA from vdd_dig, eight times the sleep limit.
     - high
     - pd gates clk_ref at the root of the reference tree with the kit's sg13g2_lgcp_1, and the SDC lists the gated clock with its reason.
     - The logic bench checks that no edge of the gated clock comes while pd is high, with the reference running and stopped (309 cases, no failure). The flow with the gated clock: 0.077 ns of setup slack at slow, 0.116 ns of hold slack at fast, no routing violation (``tclsh scripts/flow.tcl``).
   * - R38
     - Warm wake after pd inside the search. The plan raised done at the warm wake's ready time on a code that the search had not reached, and div_clk held low froze the count state mid-window.
     - medium
     - pd clears the window state in both clock domains through flops that it sets asynchronously. A warm wake keeps the code only where done was high when pd rose, and otherwise runs the whole search. The done flag rises one cycle after the final code.
     - Logic bench cases with pd in every window and both halves of every gap, followed by warm wakes, and the mutant that sets done with the code (381 failures). The cal bench's warm wake checks that the code was kept.
   * - R39
     - Logic leakage at the worst corners. The kit has no Liberty file at ff and 125 C, so the flow's power report cannot give the leakage there.
     - medium
     - A leakage bench simulates the kit's cell netlists in their sleep states, weighted by the routed cell counts, and prints a figure of its own.
     - Stretch rows logic_leakage at every corner and logic_leakage_fast_hot: 0.007 to 0.61 uA at the four corners and 22.3 uA at ff, 3.6 V, 1.32 V and 125 C (design notes, Power-down).
   * - R40
     - CI time. Sleep at four corners and the crossing, two wakes at four corners and the extracted top were estimated at 40 CPU minutes more.
     - medium
     - Each new bench was costed from one measured run (design notes, Run time). The sleep bench has no tank kick, the wakes reuse the cal bench's model parameters and oscillator build-up, and the rail through the quadrature mode's load steps runs without the oscillator (R41).
     - CI's printed CPU time of each bench and its wall time (README, Results).
   * - R41
     - Rail at a mode change. quad_en rising, a 1.9 mA step, took the rail to 1.094 V within about 20 ns at typ, and quad_en falling lifted it to 1.262 to 1.266 V, above 1.25 V to the end of a 200 ns run at slow_hot, because the PMOS pass device cannot sink.
     - high
     - The iq_buffer's tail switch gate slews from about 1.8 uA into 1.4 pF, so each tail ramps over 250 to 500 ns. pd edges take the rail to 0 V and back through the start-up path, whose peak is held by wake_peak.
     - Own rows quad_toggle_rail_low and quad_toggle_rail_high (toggle_rail bench, every corner): 1.1556 to 1.2412 V. A whole-macro run through both full ramps read within 2 mV of that bench at fast_cold and slow_hot (design notes, Quadrature mode). wake_peak reads at most 1.206 V.
   * - R42
     - Quadrature amplitude at the fast-and-hot crossing: 0.301 V against 0.3 V, and the divider-alone bench took its stand-in tank amplitude from supply and temperature alone.
     - medium
     - The divider's latch loads are rppd 2u/5.2u instead of 2u/4.4u, after six buffer-only attempts left 0.237 to 0.303 V. The divider-alone bench takes its stand-in amplitude from the corner's own process and passives.
     - quad_amplitude at least 0.384 V at the four corners and 0.340 V at both hot crossings (``make crossings BENCHES=quad``). div_top and div_quadrature hold (``signoff run signoff/div2.toml``).
   * - R43
     - Systematic quadrature error. The plan's 0.3 degree share for load and wiring imbalance had no row, so the planted quad_no_dummy stood as a listed miss (44.0 dB at typ on the extracted divider).
     - low
     - Own row quad_image_systematic, image rejection without mismatch at least 51.6 dB (20 log10(cot 0.15 deg)).
     - That row at every corner, at least 76.3 dB. quad_no_dummy reads 42.4 to 45.9 dB and runs as a [[fault]] of signoff/gaurix.toml.
   * - R44
     - A 10 ns vdd rise lifts the rail above 1.32 V, and a finger-by-finger core misses the code 0 edge. The datasheet stated neither.
     - low
     - Datasheet rise time row and merge sentence.
     - startup_peak, 1 us and 1 ms ramps.

The reading of the quadrature mode as built took the netlists and rows of the mode against the specification and the plan, with hand-check decks of the divider, LO buffer, iq_buffers, converters and loads and a sine for the tank. Besides R30 to R35 it worked through these cases and found no fault in them: the level shift at vdig 1.08 and 1.32 V against a 1.15 and 1.25 V rail at ss and ff, -40 and 125 C; the iq_buffer tail current (0.85 mA at slow_cold to 1.16 mA at ff and 125 C) and its tail node (at least 0.19 V); the single-ended amplitude at the mixer (0.349 V at slow_hot to 0.402 V at slow_cold, and 0.305 V at the fast-and-hot crossing with a 1.15 V rail); image rejection without mismatch (47.6 to 49.8 dB on the schematic's wire estimates); the LO buffer's offset term (0.19 degrees at 3 sigma); sg13_lv terminal pairs (at most 1.25 V); the LO buffer's tail headroom (at least 0.24 V); division at 1.05 GHz at slow_hot and 0.8 GHz at fast_cold; and a falling quad_en (8 mV on the reference line, no lost edge). It did not run the rail's transient when quad_en switches, pushing, band edges or drift in quadrature mode, start-up with quad_en high, or the supply current at the code that calibration picks for 867.84 MHz.
