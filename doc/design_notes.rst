Design notes
============

Each note gives a failure met while the first cut was designed, its cause and its fix. Figures name the run that gave them. Block runs were made on scratch benches with ideal bench stand-ins for the neighbouring blocks, and whole-macro runs through ``signoff sim`` on the benches in tb/.

Run time
--------

One core run (whole macro at typical, code 8, 300 ns at a 9 ps maximum step, 33 k time points) takes 2.0 min of CPU time on one thread (``signoff sim signoff/gaurix.toml core --corner typ``, the first whole-macro run, and 118 s in the sign-off run). The VCO core, coil and buffer alone take 22 to 37 s for the same 300 ns. A count run takes about 10.4 min, because every div_clk edge passes through the d_cosim bridges and breaks the time step (130 k points in 1.3 us). An edges run takes 7.9 min for its three macros and a push run 4.8 min for two. The sign-off run of the first cut used 132 CPU minutes in all and 18.3 min of wall time on 8 cores, so two cores need about 66 min, inside the 100 min budget. The divider rows add core runs at the three other corners and ten mismatch samples at typical, about 17 CPU minutes at 80 s a run. Note that ``signoff sim`` given all four corners ran the ten samples at each of them (44 runs, 64 CPU minutes).

Benches
-------

Tank kick
   A differential .ic of 50 mV on the tank forces 43 mA of DC current through the coil's 1.15 ohm of series loss during the operating point. Released at time zero, that current threw the tank to a 1.34 V peak on a varactor gate within 0.3 ns, and lv_swing read the artefact. The kick is now a bench current pulse of 2 mA for 150 ps between the tank nodes (0.3 pC, about 50 mV on the 6 pF tank), so every oscillator bench starts from the true operating point.

Two runs in one deck
   The drift bench runs -40 and 125 C one after the other in one ngspice session. Without a reset between them, the second run at fast_cold read 1560 MHz, while a fresh run at the same temperature reads 909 MHz. The deck now resets the circuit before the second run.

Device stress after extraction
   The edges bench found every sg13_lv terminal pair from the node names of the schematic. Once the core is drawn, the simulated vco_core is the extracted netlist, flat and with its devices renumbered, so a scan built from the schematic could cover fewer devices than were simulated and still print a figure. The scan (measure::terminal_stress) now reads the netlist that was simulated, which is run.sp in the run folder and the cells.spice that it includes. It finds every vco_core instance, resolves the terminals of each sg13_lv device to the simulator's node names, and prints lv_devices with a note giving the count in each instance. It fails when an instance holds fewer sg13_lv devices than the schematic (31) or when a terminal has no saved vector. The save list is still generated from the schematic by scripts/edges_probes.tcl, so an extracted net that signoff cannot map to a schematic name stops the run instead of dropping out of the scan. The core-alone bench is to call the same procedure. The edges runs at slow_hot and slow_cold scanned 93 devices, 31 in each macro (``signoff sim signoff/gaurix.toml edges --corner slow_hot,slow_cold -j 2``). No extracted netlist exists yet, so the scan has run on the schematics and on the test netlist of tests/measure.test only.

Code sweep
   ``make core`` ran its 16 codes as one ``signoff sim``, which judged core_typical at every code and reported it missed with 7 values outside, although the row holds at code 8 only. scripts/bench.tcl now runs the deck's own value of the swept parameter (code 8) on its own, prints signoff's verdict there, and runs the other codes for figures only. It exits non-zero when a row at code 8 is missed or a code gives no figures. Note that ``signoff sim`` exits with 0 when a row is missed, so the verdict is read from its output. Sweep runs leave out mismatch samples, and JOBS sets the number of parallel runs (``nproc`` by default). ``JOBS=2 make core`` printed the band table with 875.8 MHz at code 8, met core_typical, supply_current and divider there, and exited with 0 after 11.6 min.

Whole macro
-----------

Pushing (open)
   The first cut pushes by 132 to 249 kHz/V over the corners, inside the specification's 400 kHz/V but far above the 10 kHz/V that the rail alone explains (2.65 mV/V of rail times 3.4 MHz/V). The other path is not traced yet. The bias currents move by 0.9%/V with the supply, which changes the tail current and so the amplitude, and is the first suspect.

Bandgap
-------

Second stable state in the bias
   Mismatch sample 22 of the rail bench stopped with 'timestep too small'. The start-up node stayed at vdd, because the NMOS mirror and the sink that set the cascode bias each needed the other to conduct. The sink was replaced by an rppd to ground.

Start-up released too early
   After that fix the cell locked at vbg of 0.2 V, because any bias current pulled the start-up node low while the Brokaw core was still off. The start-up device is now a PMOS that is released only by a copy of the core's own mirror current.

Ringing with the bypass closed
   At ff, 125 C and 3.6 V, closing the filter bypass put the 20 pF filter capacitor straight onto vbg and the bandgap loop's phase margin fell to zero. vbg collapsed to 0.4 V and rang for the whole bypass time. A 10 kohm rppd in series with the switch restores 77 degrees, and the bypass time constant is still about 0.25 us. bgstab measures the loop with the bypass open and closed.

Line rejection
   vbg moves 2.3 mV/V between 3.0 and 3.6 V, so the rail moves 2.65 mV/V (51.5 dB) against the 60 dB budget. The cause is channel-length modulation in the cell's 1:4 PMOS mirror, whose output side follows vdd. A 4 um mirror length reached only 1.5 mV/V. A low-voltage cascode on the mirror (about 0.7 V of headroom at slow_cold) is the intended fix and is not built yet. At the core's 3.4 MHz/V rail sensitivity this costs about 9 kHz/V of pushing.

Regulator
---------

Power-up overshoot
   With every node discharged the pass device's gate starts at 0 V. Without a hold, the 1 us ramp at fast_cold peaked at 1.362 V on the rail. A PMOS now holds the pass gate at vdd until the amplifier's bias current flows, and the peak is 1.192 V.

.noise operating point
   The regulator's .noise run failed its own operating point ('Too many iterations') until the input source was given an ac value.

VCO core
--------

Bank pull-downs
   With 100 kohm pull-downs the bank's bottom plates were pumped below ground at start-up and took about 300 ns to recover, longer when cold. This lowered the code 0 swing by 20 mV and put 1.305 V on a switch at slow_cold. The pull-downs are now 40 kohm (about 120 ns) with a 20 kohm gate resistor.

Centring follower current
   A 3 uA follower centred the C-V curve near 0.65 V and 12.5 uA near 0.55 V. The follower now carries 6.25 uA into 4u/0.5u, with a weak-inversion sink (40u/1u) that stays saturated at 0.2 V at slow_cold.

Start-up gain
   A 48 um pair gave a loop gain of 1.9 at slow_hot and code 15 once the pair's own output conductance is counted. Width gains slowly because gds grows with it. The pair is now 192 um (gm·Rp/2 of 3.3 with the tank alone, 2.7 with gds).

Varactor coupling
   3.0 pF of coupling with 480 um varactors put 1.284 V from gate to substrate at fast_cold. 2.76 pF with 600 um varactors keeps the 2.5 LSB range with less drive.

Code input level
   Code inputs at vdd_dig (1.32 V at fast_cold) would have reached an sg13_lv gate. The inputs now enter through sg13_hv inverters on the rail.

Amplitude window (open)
   At fast_cold and code 15 the tank reaches 0.52 V single-ended against the 0.45 V plan, and at slow_hot and code 0 it falls to 0.348 V. The tail follows the rppd corner by 10% and Rp at code 15 moves by 12% with the cap corner, a 1.45 spread against the window's 1.29. Amplitude regulation or a tail that follows the cap corner is needed.

Bank switch gate (open)
   An on switch's gate rides on the tank's second-harmonic ripple above its 1.2 V level. In the sign-off run of the whole macro the largest sg13_lv terminal-pair voltage is 1.314 V (gate to drain of the bit-2 switch at code 15, slow_cold), inside the 1.32 V limit by only 6 mV and over the 1.25 V plan. Driving the on-state gate from about 1.1 V is the candidate fix.

LO buffer
---------

Input drive
   Direct 0.5 pF coupling put 1.36 V from gate to substrate on the buffer's input at fast_cold. A 0.3 pF and 0.25 pF capacitive divider brings it to 1.20 V and loads each tank node with only 0.15 pF.

Divider and converter
---------------------

Metastable start
   The divider's latches are symmetric, so at the operating point both master nodes sit at the same voltage. The first cut made one master load 1% longer so that a run would leave this state, which put a bench aid into the product. With equal loads and nothing else changed, the typical core run still divided, but only because the operating point left 1.9e-13 V of solver residue across the master latch, which grew to 12 mV within 1 ns. A start that rests on residue can change with the order of the nodes, for example once the extracted core is simulated. The loads are now equal. Every whole-macro bench holds the master latch 50 mV apart during the operating point (an .ic on nodes of div2, which stays a schematic) and releases it at time zero, as the tank kick starts the tank. The divider then runs free near 1.25 GHz until the clock from the growing tank takes it over.

   The own row divider compares twice the divided frequency with the tank frequency over the settled span of the core bench (150 to 300 ns) and allows 0.1%. The four corners read 0.0006 to 0.0012%, and 40 mismatch samples (ten at each corner) read at most 0.0015% (``signoff sim signoff/gaurix.toml core --corner typ,slow_hot,slow_cold,fast_cold -j 2``). The count row, which counts div_clk in the logic against the tank frequency, reads 0.06 to 0.58 counts at the four corners (``signoff sim signoff/gaurix.toml count`` at typ, then at slow_hot, slow_cold and fast_cold). With div_clk saved for the check only, the edges runs at slow_hot and slow_cold and the push, drift and pn runs at typical divided by two within 0.002% in every macro. Those save lines are not kept in the decks.

   With the new start, lv_swing at slow_cold reads 1.3172 V against 1.3138 V before, on the same pair (gate to drain of the bit-2 switch at code 15). The peak lies at 27.9 ns during start-up, while after 150 ns the pair reaches 1.247 V. The opposite start polarity gives the same 1.3172 V (``signoff sim signoff/gaurix.toml edges --corner slow_cold``, on this tree and on the previous commit).

Unused rail port
   cml2cmos runs from vdd_dig alone, but the first cut gave it a vreg port that nothing inside used, and the top level tied the rail to it. The port is removed from the cell and from its instance in gaurix.

Starved latch stack
   With the clock re-biased to 0.7 V the tail node fell to 0.08 V, and a 28 um mirror gave 17:1 instead of 14:1 because narrow and wide devices have different thresholds. The clock is re-biased near 0.97 V and each tail is 14 units of the reference device.

Racing with slow edges
   With equal track and hold pairs both latches were half transparent during a slow sine edge, so the loop failed at 800 MHz at slow_hot. The hold pair is now four times the track pair.

Calibration logic
-----------------

Library name
   vlnggen takes the library name from a .v source only, so with .sv sources it writes a file named ``.so``. scripts/build_cosim.tcl renames it.

One instance a run
   ngspice's Verilator wrapper keeps its state in shared static variables, so only one d_cosim instance of the library can be used in a run.
