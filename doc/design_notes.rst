Design notes
============

Each note gives a failure met while the first cut was designed, its cause and its fix. Figures name the run that gave them. Block runs were made on scratch benches with ideal bench stand-ins for the neighbouring blocks, and whole-macro runs through ``signoff sim`` on the benches in tb/.

Run time
--------

One core run (whole macro at typical, code 8, 300 ns at a 9 ps maximum step, 33 k time points) takes 2.0 min of CPU time on one thread (``signoff sim signoff/gaurix.toml core --corner typ``, the first whole-macro run, and 118 s in the sign-off run). The VCO core, coil and buffer alone take 22 to 37 s for the same 300 ns. A count run takes about 10.4 min, because every div_clk edge passes through the d_cosim bridges and breaks the time step (130 k points in 1.3 us). An edges run takes 7.9 min for its three macros and a push run 4.8 min for two. The sign-off run of the first cut used 132 CPU minutes in all and 18.3 min of wall time on 8 cores, so two cores need about 66 min, inside the 100 min budget. The divider rows add core runs at the three other corners and ten mismatch samples at typical, about 17 CPU minutes at 80 s a run. Note that ``signoff sim`` given all four corners ran the ten samples at each of them (44 runs, 64 CPU minutes).

With the drawn core the sign-off runs took longer. The first sign-off run with the extracted core (300 ns oscillator runs, count bench at settle 12 over 1.3 us) took 25.3 min for signoff/gaurix.toml and 28.3 min for both configurations on an otherwise idle machine, with the count run at fast_cold alone taking 19 min. The run at commit 4bef0b2 (240 ns runs, count at settle 4 over 1.0 us, the new core-alone step bench) took 30.7 min while other simulations shared the machine. The model, cal, logic, reset and flow benches and two more faults then added about 55 min of runs. The oscillator benches now run 160 ns and measure from 80 ns, the count bench runs settle 2 over 0.93 us at a 20 ps step, the cal bench's oscillator part runs 100 ns, and the two configurations run side by side, the drawn core on two extra cores. The sign-off run at commit 58b735f took 27.1 min and .ci/run 28.3 min on 8 cores. Its whole-macro runs add up to 183 min (count 51, edges 35, push 21, core with its ten samples 18, model 14, drift 14, cal 10, pn 7, flow 7) and its core-alone runs to 38 min, as wall time of each run on the shared cores, and the three faults of signoff/gaurix.toml took 3.6 min after the rows.

The settling change at code 8 lengthened the core and drift runs from 160 to 200 ns. .ci/run at commit 0fdd9fc then took 35.5 min on 8 cores and its sign-off runs 34.6 min, while a scratch push run of 600 ns shared the machine for its first 20 minutes. signoff_all.tcl now samples the CPU time of every ngspice process every 2 s and adds it up by the bench folder it runs in. The whole-macro benches used 195 CPU minutes (count 2800 s in 4 runs, edges 1670, core 1473 in 14, model 1305 in 27, push 1144, drift 1007, cal 857, pn 362, the bank_ratio fault 805 in 22) and the core-alone benches 33 minutes (step 1019 s, alone 956). 228 CPU minutes on 8 cores need at least 28.5 min, so the runs had to cost less. The count run at fast_cold, the longest run, started 9.7 min after the sign-off run and took 20.6 min on the shared cores.

KLU as the linear solver (``.option klu``) gave the same figures in less CPU time, each pair run alone on an idle machine from a copy of the sign-off run's folder: core at typ 84.0 s against 67.4 s with f_mid_mhz, amp_v, vrail_v and idd_ma equal to six digits; edges at slow_cold 311 s against 203 s with every figure equal, lv_devices and vlv_max_v included; count at typ 610 s against 466 s with the same count of 271 and count_error 0.0187 against 0.0187. A regnoise run with KLU stopped with "Noise simulation is not (yet) supported with 'option KLU'", so the option is set in the transient decks (core, edges, count, push, drift, alone, step) and the model's driven runs, and not in pn and regnoise, which run .noise, nor in signoff's [spice] options, which reach every deck.

With KLU, .ci/run at commit dd98982 on a fresh clone with an empty HOME took 23.2 min on 8 cores, and its sign-off runs 22.3 min with both configurations side by side, nothing else running. The whole-macro benches used 124 CPU minutes (count 1770 s in 4 runs, core 1118 s in 14, edges 865, push 666, drift 670, model 653 in 26, cal 576, the bank_ratio fault 575 in 22, pn 339) and the core-alone benches 21 minutes (step 696 s, alone 580 s). Both runs ended SIGNOFF PASS for both configurations, and the model bench's f_model_mhz, f_transistor_mhz and mid_error_pct at every corner, the drift and the phase noise are equal to the digits printed in both.

The quadrature mode adds benches, and each was costed from one measured run before it landed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run, measured
     - Added CPU time
   * - quad, whole macro with quad_en high, 200 ns
     - 4 corners
     - 89 to 102 s (typ 92.8 s)
     - about 6.4 min
   * - toggle, whole macro with quad_en raised and lowered, 200 ns
     - 4 corners
     - 88 s at slow_cold (wall time, shared machine)
     - about 6 min
   * - quad_copied_input fault, quad bench
     - 4 corners
     - as quad
     - about 6 min
   * - alone of signoff/div2.toml, 40 ns
     - 10 samples at typ for div_quadrature, 10 at each corner for an own row that the locked row has since taken over, and 4 runs at 1.05 GHz
     - 8.2 s
     - about 7 min, on two cores of its own (``signoff run signoff/div2.toml -j 2`` took 3.5 min)
   * - rail at about 10 mA
     - 4 corners and 120 samples
     - under 1 s
     - about 2 min
   * - startup with a third load, regnoise and regstab at 10 mA
     - 8, 4 and 4
     - seconds
     - under 1 min

The whole-macro runs also carry the iq_buffers, the dummy converter and the extracted divider. .ci/run at commit 587ae01 (fresh clone, empty HOME, nothing else running) took 26.7 min on 8 cores, and its sign-off runs 25.8 min with the three configurations side by side, all ending SIGNOFF PASS. The whole-macro benches used 153.2 CPU minutes against 118.2 at commit 7fe74f7: quad 296 s in 4 runs, toggle 296 s and the quad_copied_input fault 305 s, 15 min together, and the rest came from the added devices in every whole-macro run (count 2111 s against 1708, edges 1079 against 852, model 746 against 677, pn 459 against 302). The core-alone benches used 19.9 min and the divider's alone bench at least 2.1 min (its 8 s runs are often missed by the 2 s sampling). The own row div_quadrature_corners, added after that run, adds 30 runs of the divider-alone bench on its two cores. .ci/run at commit 9c2ab01, with that row, took 25.6 min on 8 cores and its sign-off runs 24.6 min, all three configurations ending SIGNOFF PASS with every figure of signoff/gaurix.toml and signoff/vco_core.toml equal to the run at 587ae01. Its whole-macro benches used 143.2 CPU minutes, the core-alone benches 17.9 and the divider-alone bench 6.1 in 44 sampled runs.

Power-down and the repairs of the quadrature release add these benches and runs, each costed from one measured run on one thread before it landed (``signoff sim`` of each bench on the working tree, the machine shared with other runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run, measured
     - Added CPU time
   * - sleep, whole macro into sleep and out, 5.2 us without a kick
     - 4 corners and ff at 125 C
     - 37 to 120 s
     - about 6 min
   * - bandgap_follower_awake fault, sleep bench
     - 4 corners
     - 35 to 108 s
     - about 4 min
   * - leakage, routed logic asleep
     - 4 corners and ff at 125 C
     - 11 to 17 s
     - about 1 min
   * - cal, two wake rail runs and two model runs with the logic
     - 4 corners
     - about 50 s
     - about 3.3 min
   * - toggle_rail, rail through both quad_en edges
     - 4 corners
     - 4 to 5 s
     - under 1 min
   * - quad_no_dummy fault, quad bench
     - 4 corners
     - 93 to 106 s
     - about 6.6 min
   * - toggle through both whole tail ramps, 1.2 us (not kept)
     - 4 corners
     - 8.8 min
     - about 35 min
   * - divider_lock, whole macro for 100 ns, in place of ten 200 ns core runs for divider_mismatch
     - 10 samples at typ
     - 72 s (11 runs in 790 s on five cores)
     - about 9 min less

The toggle line through the whole ramps is why the rail rows of the mode change run in toggle_rail (Quadrature mode, "Tail ramp at a mode change"). ``make warm`` runs outside CI.


.ci/run at commit bcd1ef6 (fresh clone, empty HOME) took 60.9 min on 8 cores and its sign-off runs 57.1 min, ending SIGNOFF PASS for signoff/vco_core.toml and signoff/div2.toml and SIGNOFF OPEN for signoff/gaurix.toml with sleep_lv alone unmet. A ``make crossings BENCHES=sleep`` run shared the machine for its first 18 min and a ``make warm`` run from its 21st minute to the end. The whole-macro benches used 292.7 CPU minutes against 143.2 at commit 9c2ab01, the core-alone benches 28.4 against 17.9 and the divider-alone bench 10.9 against 6.1. The new benches and faults account for about 35 of the added minutes (sleep 7.1, bandgap_follower_awake 6.1, quad_no_dummy 8.0, toggle 10.0 against 5.0, cal 17.2 against 9.3, leakage 1.0, toggle_rail 0.3). The rest is a rise of every whole-macro run: count took 3683 s against 1956, core 1974 against 1026 and edges 1651 against 924. A 100 ns core run at typ on the same machine took 57.8 s of CPU time with the blocks of this commit, 48.8 s with the bandgap, regulator, converter and iq_buffer of commit 3d68383, and 46.0 s with those blocks, the divider layout and the dummy's load of that commit. The pd gating of the bandgap and regulator is the largest share (51.9 s with those two alone as before). The core-alone benches, whose circuits this commit did not change, took 1.59 times their time at commit 9c2ab01, which puts most of the rest on the shared machine.

Measured later on an idle machine, two runs side by side (``signoff sim`` of a scratch configuration in a worktree of each commit, with ngspice's ``rusage all`` added to a copy of the deck), the core bench at typ took 122 s of CPU time at commit fabfea2 against 94 s at commit 3d68383, and the count bench at typ 822 s against 634 s. A 60 ns core run gave the same 6686 time points, none rejected, and 21.7 k against 21.6 k Newton iterations in both, with 2209 circuit equations against 1903 and 38.6 s of matrix load against 26.2 s. The added time is the evaluation of 243 MOS devices against 190: the pd level shifters, latches and sleep switches of the bandgap and regulator (17 and 12 devices), the converters' pd headers and clamps (6 each) and the iq_buffers' tail ramps (6 each). Power-down needs each of them, so the runs were made cheaper instead, with no row dropped:

- The count bench runs at a 9 ps maximum step, as the oscillator benches do. At 20 ps the error control rejected 45.6 k of 148 k steps, at 9 ps 22.9 k of 141 k, and the run at typ took 732 s against 822 s, with the count 271 in both and f_gate_mhz 880.92 MHz against 880.79 MHz (749 s at 12 ps).
- The ten mismatch samples of the divider run in the 100 ns divider_lock bench in place of the 200 ns core bench (Divider and converter, "Metastable start"), about half the time a sample.

The count bench's first note above put its long run on the div_clk edges that cross the d_cosim bridges. Cut to 250 ns at a 9 ps step, the deck took 204 s with 37.8 k time points (6.0 k rejected); with the bridges and the logic taken out and fast_start and the code held by sources, 163 s with 28.0 k (32 rejected). With div_clk replaced by a constant at the bridge's input, with the bridge and logic delays at 1 ps or 100 ps, with the logic's outputs left unconnected, and with one adc_bridge on a constant node as the only event-driven instance, it took the same 37.7 k time points within 0.2%. So in ngspice 45 any event-driven instance in a deck costs about a third more time points and a quarter more CPU time, whatever its inputs do, and the div_clk edges add nothing measurable. No option was found that removes it, so it stays in the count and cal benches, which need the logic.


.ci/run at commit d8bf0ad (fresh clone, empty HOME, a ``make warm`` run beside it at nice 19, which got 14.8 CPU minutes in that time) took 38.3 min on 8 cores and 246.7 CPU minutes of user time, and its sign-off runs 35.1 min: the rows of signoff/gaurix.toml 27.4 min and its six faults 7.7 min after them. It ended SIGNOFF PASS for signoff/vco_core.toml and signoff/div2.toml and SIGNOFF OPEN for signoff/gaurix.toml with sleep_lv alone unmet. The whole-macro ngspice runs used 190.4 CPU minutes (count 2209 s in 4 runs, edges 1223, model 904 in 28, cal 838 in 52, push 833, the bank_ratio fault 774 in 21, drift 771, divider_lock 455 in 10, pn 439, quad_copied_input 393, toggle 381, quad 379, core 377, quad_no_dummy 354, sleep 351, bandgap_follower_awake 279), the core-alone runs 21.1 and the divider-alone runs 8.4, so both the 30 minute and the 200 CPU minute budgets were missed. Two things set the wall time: the ngspice work spread over 8 cores (220 CPU minutes need 27.5 min), and the fault phase, where signoff runs each fault with one job, so each fault's bench runs its four corners one after another (the bank_ratio fault's four model runs took 7.7 min, each quad fault 6.1 to 6.8 min).

A profile of a 40 ns core run at typ (``perf record`` of ngspice) puts 53% of the samples in the evaluation of the PSP 103 model (psp103.osdi) and 18% more in the libm calls it makes, so a whole-macro run costs the number of its MOS devices (209 PSP instances) times its Newton iterations (3.3 a time point, every time point at the 9 ps maximum step). reltol 1e-3 in place of 1e-4 cut a 200 ns core run at typ only from 72.9 k to 69.1 k iterations (92.2 s against 96.7 s), so the option stays. A count deck cut to 250 ns, with the 26 MHz reference made by a tanh of a sine in place of the pulse source and its breakpoints at every edge, took 37.5 k time points (5.9 k rejected) against 37.8 k (6.0 k), so the cost of the event-driven instances does not come from the reference's breakpoints.

The runs were then made cheaper, with no row dropped:

- The bank_ratio fault is aimed at an own row of signoff/vco_core.toml, bank_dnl (Drawn core, "Bank steps"), whose .ac bench of the extracted core alone takes about 4 s a corner, in place of the band overlap row, whose model bench it ran at four corners in a row. With the patch applied the bank_dnl row read 2.69 LSB at typ against 0.5, and the overlap row had read -30.5% (run at d8bf0ad).
- The divider row reads the phase-noise bench's transient, the same whole-macro circuit at code 8 and 0.6 V, over 80 to 160 ns, so the core bench runs only at typical, where its locked rows are: three 94 s runs fewer. Over that span the core runs of d8bf0ad give 0.0004%, 0.0006%, 0.0003% and 0.000005% at typ, slow_hot, slow_cold and fast_cold, against 0.0001% to 0.0003% from 120 to 200 ns. The pn bench at slow_hot read 0.00056% and its phase noise -132.745 dBc/Hz as before (``signoff sim``).
- The model and cal benches both derive the model's parameters at each corner from the same block runs, about 90 CPU seconds a corner. model::parameters keeps them in build/model_cache under a key made of the decks' content (comments and blank lines dropped, every include from the project replaced by the file's own content, the kit's includes kept as lines) and of the scripts that read the runs, and a run with the same key reads them instead of simulating. The cal bench at typ, reading what the model bench had written, printed every figure equal to the sign-off run at d8bf0ad. A patched copy of the project changes the content and so the key; tests/model.test holds the key's cases. In the sign-off run at commit 350c873 the cal runs started while the model runs of the same corner were still deriving the parameters on the crowded machine, so each corner derived them twice; a run now waits while a live run holds the key's lock file, and runs the decks itself only after 600 polls 2 s apart or when the holder has ended. A cal run at slow_hot started 5 s after a model run waited for it, read its parameters and printed every figure equal to that sign-off run (``signoff sim`` of each side by side).
- tb/edges.spice holds one macro, and scripts/edges.tcl runs it at the three codes and tunings side by side. At slow_cold every figure equals the three-macro deck's (976.26, 773.08 and 934.76 MHz, 99 devices scanned, 1.211 V), in 265.8 CPU s against 284.9 s and 1.6 min against 4.8 min of wall time. Cut to 40 ns, three macros in one deck took 71.6 s against 19.3 s for one: 6% more Newton iterations and 17% more matrix load time an iteration in the larger circuit.
- The measurement tests run beside the sign-off runs in scripts/signoff_all.tcl, which prints their log first. Most of their 2.5 min is the Verilator build of the logic bench.
- The sleep rows stand before the quadrature rows in signoff/gaurix.toml, so their runs (up to 2.3 min at fast_cold) start before the short runs that fill the end.
- pn keeps the default solver: with KLU its .noise wrote no file, as regnoise's had stopped (above), although its transient took 78 s against 116 s at typ.

.ci/run at commit 350c873 (fresh clone, empty HOME, the ``make warm`` run beside it at nice 19) took 34.3 min on 8 cores and 234.7 CPU minutes of user time, and its sign-off runs 33.7 min: the rows of signoff/gaurix.toml 27.1 min and its five faults 6.6 min. The layout, cosim and model builds before them took 41 s, and the 138 measurement tests passed beside them. The whole-macro ngspice runs used 176.9 CPU minutes (count 2355 s in 4 runs, edges 1076 in 12, model 930 in 28, cal 915 in 55, push 900, drift 795, divider_lock 469 in 10, pn 454, toggle 396, quad_copied_input 384, quad 371, quad_no_dummy 356, sleep 348, bandgap_follower_awake 267, core 115 in 1), the core-alone runs 22.0 (step 699 s, alone 614, bank 2 and the bank_ratio fault 5) and the divider-alone runs 8.8. The same benches read more CPU time than at d8bf0ad where nothing changed in them (count 2355 s against 2209, push 900 against 833), on a machine that ran up to 27 processes at once while the edges, model and cal runs started together.

.ci/run at commit 8537155 (fresh clone, empty HOME, the ``make warm`` run beside it at nice 19, which got about 12 CPU minutes in that time) took 36.4 min on 8 cores and 250.9 CPU minutes of user time, and its sign-off runs 35.9 min: the rows of signoff/gaurix.toml 29.2 min and its five faults 6.7 min. It ended SIGNOFF PASS for signoff/vco_core.toml and signoff/div2.toml and SIGNOFF OPEN for signoff/gaurix.toml with sleep_lv alone unmet, every fault caught and the 138 measurement tests passed. The cal bench read the model's parameters from the cache at every corner and used 502 CPU seconds against 915. Every bench that did not change read 10 to 23% more CPU time than half an hour before (count 2715 s against 2355, push 1087 against 900, drift 895 against 795, the core-alone step bench 779 against 699), so the spread from run to run on this machine is as large as the savings above. The whole-macro runs used 189.2 CPU minutes, the core-alone runs 24.6 and the divider-alone runs 9.5.

.ci/run at commit 1c97106, which changed only documents and comments, with nothing else running on the machine, took 35.3 min on 8 cores and 241.5 CPU minutes of user time, and its sign-off runs 34.8 min: the rows of signoff/gaurix.toml 27.8 min and its five faults 7.1 min. Every figure equals the run at 8537155. The whole-macro ngspice runs used 182.2 CPU minutes (count 2570 s, edges 1148, push 1027, model 955, drift 845, divider_lock 533, pn 500, quad 441, cal 421, quad_copied_input 413, toggle 412, sleep 383, quad_no_dummy 376), the core-alone runs 23.4 and the divider-alone runs 8.9.

.ci/run at commit d4e59d9, where the edges bench runs its three decks through model::simulate, again with nothing else running, took 34.5 min and 236.1 CPU minutes, its sign-off runs 33.9 min (rows of signoff/gaurix.toml 27.0 min, faults 6.9 min), with the same verdicts and sleep_lv alone unmet.

Both budgets stay missed. What is left is set by the rows: four count runs of 0.93 us of the whole macro with the logic (37 to 45 CPU minutes), the whole-macro oscillator runs at four corners each (edges, push, drift, pn, model, quad, toggle and the divider's mismatch samples, about 100 CPU minutes), and a fault phase of at least 6.3 min, since each quadrature fault runs four 95 s quad runs one after another. On 8 cores the ngspice work of the rows alone needs about 26 min before the fault phase. A machine with 2 cores would need about 120 to 125 min at these CPU times, at or past CI's 120 minute limit, so those runs, or the benches they rest on, are the next to make cheaper, never by dropping a row or a corner.

Benches
-------

Tank kick
   A differential .ic of 50 mV on the tank forces 43 mA of DC current through the coil's 1.15 ohm of series loss during the operating point. Released at time zero, that current threw the tank to a 1.34 V peak on a varactor gate within 0.3 ns, and lv_swing read the artefact. The kick is now a bench current pulse of 2 mA for 150 ps between the tank nodes (0.3 pC, about 50 mV on the 6 pF tank), so every oscillator bench starts from the true operating point.

Two runs in one deck
   The drift bench runs -40 and 125 C one after the other in one ngspice session. Without a reset between them, the second run at fast_cold read 1560 MHz, while a fresh run at the same temperature reads 909 MHz. The deck now resets the circuit before the second run.

Device stress after extraction
   The edges bench found every sg13_lv terminal pair from the node names of the schematic. Once the core is drawn, the simulated vco_core is the extracted netlist, flat and with its devices renumbered, so a scan built from the schematic could cover fewer devices than were simulated and still print a figure. The scan (measure::terminal_stress) now reads the netlist that was simulated, which is run.sp in the run folder and the cells.spice that it includes. It finds every vco_core instance, resolves the terminals of each sg13_lv device to the simulator's node names, and prints lv_devices with a note giving the count in each instance. It fails when an instance holds fewer sg13_lv devices than the schematic (32 since the plate pull-downs and the lv sel buffers) or when a terminal has no saved vector. The save list is still generated from the schematic by scripts/probes.tcl (tb/edges_probes.spice and tb/alone_probes.spice), so an extracted net that signoff cannot map to a schematic name stops the run instead of dropping out of the scan. The core-alone bench calls the same procedure. On the extracted core with merged fingers, the edges runs at slow_hot, slow_cold and fast_cold scanned 63 devices, 21 in each macro (the merged netlist keeps the pair's two shorted dummies as one device), and every terminal had its saved vector (``signoff sim signoff/gaurix.toml edges --corner slow_hot,slow_cold,fast_cold -j 3``).

Code sweep
   ``make core`` ran its 16 codes as one ``signoff sim``, which judged core_typical at every code and reported it missed with 7 values outside, although the row holds at code 8 only. scripts/bench.tcl now runs the deck's own value of the swept parameter (code 8) on its own, prints signoff's verdict there, and runs the other codes for figures only. It exits non-zero when a row at code 8 is missed or a code gives no figures. Note that ``signoff sim`` exits with 0 when a row is missed, so the verdict is read from its output. Sweep runs leave out mismatch samples, and JOBS sets the number of parallel runs (``nproc`` by default). ``JOBS=2 make core`` printed the band table with 875.8 MHz at code 8, met core_typical, supply_current and divider there, and exited with 0 after 11.6 min.

Whole macro
-----------

Pushing budget
   The first cut pushed by 132 to 249 kHz/V, while the rail alone explained about 9 kHz/V. The paths were traced at slow_hot, code 8 and 0.6 V tuning in one scratch deck that holds five copies of the core with its coil, buffer and own bandgap, each perturbed in one way, so all share one time grid (a scratch deck that is not kept in the project, because each perturbed core is an edited copy of ip/vco_core.spice). The rail was stepped by 50 mV with the bias fixed, the bias currents were taken from a bandgap at 3.6 V against one at 3.0 V with the rail fixed, the tail alone was raised by 5% with a parallel device (which raises the amplitude by 2.8%), and the varactor centring level vr6 alone was raised by 5% with a longer resistor. Each share below is the measured sensitivity times the supply sensitivity of its cause from the line bench.

   .. list-table::
      :header-rows: 1

      * - Path
        - Sensitivity (trace)
        - First cut
        - Now
      * - rail into the core
        - 1.77 MHz per V of rail
        - 2.65 mV/V of rail, about 5 kHz/V
        - 0.092 mV/V, 0.2 kHz/V
      * - bias into the tail, so the amplitude
        - -101 kHz per % of tail current (-178 kHz per % of amplitude)
        - 0.9%/V, about -91 kHz/V
        - 0.020%/V, -2.0 kHz/V
      * - bias into the varactor centring level
        - +353 kHz per % of vr6 (63 MHz per V of vr6)
        - 0.9%/V, about +318 kHz/V
        - 0.020%/V, +7.1 kHz/V
      * - sum
        -
        - about +232 kHz/V
        - about +5.3 kHz/V

   The largest share was the centring level, because vr6 is the bias current through a resistor and the bias currents moved 0.9%/V. It was cut at its cause, the bias mirrors (see "Bias currents against the supply"). The same step in the deck, bandgap at 3.6 V against 3.0 V, moved the frequency by less than the deck's own resolution (about 20 kHz between decks with other perturbations). The whole-macro push bench now reads 3.0 to 4.5 kHz/V over the corners on the schematic core (the clean run of ``signoff run signoff/gaurix.toml --only faults``).

Drift budget
   Before the settling change at code 8 the drift row read 2.58, 2.30 and 2.57 MHz at typ, slow and fast against 1.5 MHz, and the settled ends gave 1.98, 1.34 and 2.26 MHz. Since that change the drift bench reads 1.36 MHz at typ (881.01 MHz at -40 C, 879.65 MHz at 125 C), 0.86 MHz at slow (850.15 and 849.29 MHz) and 1.41 MHz at fast (913.97 and 912.56 MHz), from 120 to 200 ns of 200 ns runs (``signoff sim signoff/gaurix.toml drift --corner typ,slow_hot,slow_cold,fast_cold -j 4``). The row is met at every corner.

   Each term was traced at code 8 and 0.6 V in a scratch copy of the drift bench's run folder at fast_cold, the worst corner: the whole macro ran at 125 C with one group of devices at a time held at -40 C, and the term is the frequency with the whole macro at 125 C less the frequency with that group held cold (120 to 200 ns). A negative term lowers the frequency when hot.

   .. list-table::
      :header-rows: 1

      * - Group held at -40 C
        - Term at fast_cold (MHz)
      * - cross-coupled pair (its capacitance and junctions)
        - -3.82
      * - varactor centring (vr6, its follower and sink)
        - +1.46
      * - varactor gate resistors
        - +0.53
      * - bank switches and plate devices
        - +0.39
      * - core's bias mirrors
        - +0.21
      * - bias currents from the bandgap
        - -0.19
      * - cap_cmim capacitors
        - -0.22
      * - buffer and divider load
        - +0.03
      * - rail (regulator)
        - 0.00
      * - sum of the terms
        - -1.61
      * - whole macro, 125 C less -40 C
        - -1.41

   The terms add to within 0.2 MHz of the whole, the rest being their interaction. At typical the pair read -3.42, the gate resistors +0.37, the bank +0.63 and the caps -0.22 MHz in the same way; the other groups were not run at typical. The largest term is the pair's capacitance, and the centring level's rise with temperature cancels about 40% of it. The pair was not cut. Its capacitance falls with its width, but its width sets the start-up gain: 192 um gives gm·Rp/2 of 3.3 with the tank alone at slow_hot and code 15 and 48 um gave 1.9 (VCO core, "Start-up gain"), so a pair narrow enough to halve the term would bring the gain with the tank alone below the 3 that the design review's start-up case asks for. By the sum of the terms, halving the pair term would move the drift at fast_cold from -1.41 to about +0.3 MHz. The cut was not simulated, and a narrower pair would need the layout's pair redrawn and the start-up rows rerun at every corner.

Bandgap
-------

Second stable state in the bias
   Mismatch sample 22 of the rail bench stopped with 'timestep too small'. The start-up node stayed at vdd, because the NMOS mirror and the sink that set the cascode bias each needed the other to conduct. The sink was replaced by an rppd to ground.

Start-up released too early
   After that fix the cell locked at vbg of 0.2 V, because any bias current pulled the start-up node low while the Brokaw core was still off. The start-up device is now a PMOS that is released only by a copy of the core's own mirror current.

Ringing with the bypass closed
   At ff, 125 C and 3.6 V, closing the filter bypass put the 20 pF filter capacitor straight onto vbg and the bandgap loop's phase margin fell to zero. vbg collapsed to 0.4 V and rang for the whole bypass time. A 10 kohm rppd in series with the switch restores 77 degrees, and the bypass time constant is still about 0.25 us. bgstab measures the loop with the bypass open and closed.

Line rejection
   In the first cut vbg moved 2.3 mV/V between 3.0 and 3.6 V, so the rail moved 2.65 mV/V (51.5 dB) against the 60 dB budget. The cause was channel-length modulation in the cell's 1:4 PMOS mirror, whose output side followed vdd while the diode side did not. A 4 um mirror length reached only 1.5 mV/V. Both sides of the mirror now have a low-voltage cascode (xmpdc and xmpoc1 to xmpoc4). Their gate vpm hangs one resistor-fed diode below vdd, so both mirror devices sit at one Vds at any supply, and the gate is there before the cell runs. The mirror devices were widened to 16 um to lower their saturation voltage, and the follower to 20 um, which lowers hz and leaves 0.79 V from hz to vdd at slow_cold and 3.0 V (0.70 V before). The line bench (tb/line.spice, full load, operating points at 3.0 and 3.6 V) reads the rail at 0.021 to 0.092 mV/V over the corners, worst at slow_hot, which is over 80 dB (``signoff sim signoff/gaurix.toml line --corner typ,slow_hot,slow_cold,fast_cold``). Both collectors' Vce stay between 0.45 and 0.83 V at both supply ends, at the corners and the crossings. The bandgap loop's phase margin is at least 78.4 degrees (slow_hot, 77.6 before), the regulator's at least 69.6 degrees (fast_cold, 1 mA), and the rail noise at 1 MHz is at most 42.0 nV/rtHz (slow_hot), all unchanged in effect. The bandgap draws 301 uA at typical with its bias outputs loaded, against 309 uA before.

Mirror cascodes and the kick
   When the Brokaw mirror was first widened to 16 um, the kick's release device xmkp stayed at 8 um, so its copy of the core current fell to about 5 uA. At -40 C the long pull-down xmkn takes more than that, so the kick stayed partly on. vbg read 1.077 V at fast_cold and 3.0 V, and 1.376 V (slow_cold) and 1.403 V (fast_cold) at 3.6 V in the line bench. xmkp is now 16 um, again a copy of the 10 uA diode side.

Bias currents against the supply
   The three bias currents moved by 0.77 to 1.16%/V with the supply (line bench, first cut). A run with the cascode gate vpc replaced by an ideal source that follows vdd left 0.235%/V at typical, which is vbg's own 0.22%/V through rvi. The other three quarters came from the output mirrors. vpc was held against ground, so each mirror device's Vds followed vdd, from 0.68 V at 3.0 V (0.29 V above saturation, where its output conductance was 1.8% of its current per volt) to 1.10 V at 3.6 V. The step was 0.42 V rather than 0.6 V, because the cascodes' bodies sit at vdd. vpc now hangs one weak diode (xmpc) below vdd, so the mirror devices keep one Vds at any supply. The diode's current comes from xmsk, an NMOS mirror fed by xmpb1, a plain copy of pz. Neither passes through a vpc cascode, so the second stable state above cannot come back: pz conducts as soon as the follower does, and the follower is started by the kick. Every one of the 30 mismatch samples at each corner of the rail bench ends with all three bias currents within 3% of nominal. With the Brokaw line fixed too, the bias currents move by 0.017 to 0.020%/V over the corners (line bench) and by at most 0.019%/V at the crossings. In the clean run of ``signoff run signoff/gaurix.toml --only faults`` the whole-macro push bench read 3.0 to 4.5 kHz/V over the corners, against 132 to 249 kHz/V in the first cut.

Reference cascode out of saturation
   The first attempt cascoded the reference side of the bias mirror with the ground-referenced vpc, so that every mirror device shared one Vds. At 3.6 V the reference cascode's drain (pz, one Vsg below vdd) came within 0.16 V of its source and the cascode left saturation, so the outputs still moved by 0.068%/V at fast_cold. A first vpc diode of 1u/4u at 12 uA then set vpc only 0.25 V above ground at slow_hot and 3.0 V, the sink xmsk left saturation, and the outputs moved by 0.088%/V. The diode now runs at half that current, xmsk is 6 um long, and the outputs' Vds sits 0.21 to 0.33 V above saturation at 3.0 V over the corners and crossings.

Regulator
---------

Power-up overshoot
   With every node discharged the pass device's gate starts at 0 V. Without a hold, the 1 us ramp at fast_cold peaked at 1.362 V on the rail. A PMOS now holds the pass gate at vdd until the amplifier's bias current flows, and the peak is 1.192 V.

.noise operating point
   The regulator's .noise run failed its own operating point ('Too many iterations') until the input source was given an ac value.

Start-up bench at full load
   The planted fault that drops the pass-gate hold (tests/faults/regulator_no_hold.patch) first left startup_peak unmoved. With every node discharged, the 150 ohm load held the rail down while the pass gate was uncontrolled, and the 1 us ramp peaked at 1.192 V at fast_cold, as it does with the hold. In the macro the core draws its current only once its bias has come up, so at power-up the rail is lightly loaded. The start-up bench now ramps at full load and then at 1 mA, the regulator's light-load case, and prints both. Without the hold the 1 us ramp at 1 mA peaks at 1.451 V at slow_hot, and ``signoff run signoff/gaurix.toml --only faults`` reports the fault caught by startup_peak. With the hold the highest peak is 1.207 V (slow_hot, 1 ms ramp).

VCO core
--------

Bank pull-downs
   With 100 kohm pull-downs the bank's bottom plates were pumped below ground at start-up and took about 300 ns to recover, longer when cold. This lowered the code 0 swing by 20 mV and put 1.305 V on a switch at slow_cold. The pull-downs are now 40 kohm (about 120 ns) with a 20 kohm gate resistor.

Centring follower current
   A 3 uA follower centred the C-V curve near 0.65 V and 12.5 uA near 0.55 V. The follower now carries 6.25 uA into 4u/0.5u, with a weak-inversion sink (40u/1u) that stays saturated at 0.2 V at slow_cold. Since the settling change at code 8 it carries 25 uA into four such fingers, the same current density and so the same centring level.

Start-up gain
   A 48 um pair gave a loop gain of 1.9 at slow_hot and code 15 once the pair's own output conductance is counted. Width gains slowly because gds grows with it. The pair is now 192 um (gm·Rp/2 of 3.3 with the tank alone, 2.7 with gds).

Varactor coupling
   3.0 pF of coupling with 480 um varactors put 1.284 V from gate to substrate at fast_cold. 2.76 pF with 600 um varactors keeps the 2.5 LSB range with less drive.

Code input level
   Code inputs at vdd_dig (1.32 V at fast_cold) would have reached an sg13_lv gate. The inputs now enter through sg13_hv inverters on the rail.

Bank switch gate
   An on switch's gate rode on the tank's second-harmonic ripple above its 1.2 V level. In the first cut's sign-off run the largest sg13_lv terminal-pair voltage was 1.314 V (gate to drain of the bit-2 switch at code 15, slow_cold), and a 1.25 V rail would have put the same device over 1.32 V. The on-state gates now come from vsw, 25 uA into 38 kohm of rppd (0.95 V, a ratio of vbg over rppd that no rail setting moves), so the on-state gate stays about 0.3 V below the rail.

Code lines above the rail
   With vsw in place, the core alone from a 1.25 V rail still read 1.281 V at typical (``signoff sim signoff/vco_core.toml alone --corner typ``), from the inverted code line codeb3 to ground. codeb sits at the rail through a 2 um hv PMOS, and ct's second-harmonic swing lifts it by about 30 mV through the gate-drain capacitance of the 48 um leg switch. Every device whose gate sat on codeb was made an sg13_hv device (the leg switches and the inverters that drive sel), and the plate bias is made by resistors. The worst pair was then the centring follower's drain at the rail against ground, 1.248 V from a 1.25 V rail at every corner (same bench, schematic core). The sel buffer's PMOS later went back to sg13_lv for speed (see bank switching below).

Off-state bank bias
   With the switch gates at 0 V, an off bit's bottom plates swung around 0 V, so the off switch saw a positive gate-source voltage and forward junctions at every negative peak. The plate resistors of each bit now end on half of codeb (two 100 kohm rhigh resistors), about 0.6 V with the bit off and 0 V with it on. In a scratch deck holding the first cut's core and the new core side by side at code 0 and 0.2 V tuning, each from a 1.2 V rail with its own bandgap, the bit-3 plate's lowest point moved from -0.385 to +0.142 V at fast_cold and from -0.365 to +0.156 V at slow_hot. The rectified mean current through the off bit-3 switch fell from 1.56 to 0.42 uA at fast_cold and from 1.55 to -0.16 uA at slow_hot. The large-signal tank resistance (pi times the differential amplitude over twice the tail current) rose from 539 to 844 ohm at fast_cold and from 587 to 810 ohm at slow_hot, which is a loaded Q of 16.3 to 25.8 and 19.2 to 26.6 with the 5 nH coil. That formula assumes a fully switched pair, so it reads high, and only the change is meaningful.

Tail after the plate bias
   With the off branches no longer conducting, the tank at code 0 reached 0.52 V single-ended at typical with the first cut's tail (42 units at code 0). The tail is now 34 units (1.7 mA) at code 0 and 1.25 units a code step, which brings code 0 and code 15 within 0.39 to 0.45 V at typical (core alone from 1.25 V).

Amplitude window (open)
   Over the corners the single-ended tank amplitude spans 0.32 V (slow_hot, code 15, 1.0 V tuning) to 0.51 V (fast_cold, code 0, 0.2 V tuning) in the core-alone bench from 1.25 V, against the plan's 0.35 to 0.45 V. The tail follows the rppd corner and Rp follows the cap corner and the switch resistance. An amplitude loop is not built, because the device stress keeps 72 mV of margin at the top of the window and the amplitude's share of pushing is small (see the pushing budget). The edges bench prints the amplitude at every corner.

Varactor gate settling
   In the sign-off run with the drawn core, the frequency at code 8 was still falling at the end of the 300 ns core run, by 0.2 MHz every 25 ns at typical, and the measured 881.7 MHz lay about 2 MHz above the settled value. When the oscillation starts, the tank's common mode drops, and the step reaches the varactor gates through the coupling caps. The gates' mean fell 66 mV below vtune and came back through the 39 kohm gate resistors with a time constant of about 230 ns (scratch copy of the core bench's run folder at typical, saving the inner nodes for 600 ns). The gate resistors are now 5.4 kohm (rhigh 1u/4u), which settles the gates within 100 ns and costs about 1.6% of tank loss. Their noise at 1 MHz is lower as well, because 4kTR falls faster with R than the RC corner rises. The same scratch run with the short resistors read 880.5 MHz over 100 to 150 ns and 879.9 MHz after 250 ns. The oscillator benches now run 160 ns and measure from 80 ns, the model bench's transistor run 200 ns from 100 ns, because its frequency is held to 0.3% of the model's. The centring node vsd (about 60 ns) and the on bits' bottom plates (about 350 ns, through the 40 kohm plate resistors and the 50 kohm plate divider) still settle, but they move the frequency by less than 0.1 MHz after 120 ns.

Settling at code 8
   After the gate resistor change the frequency at code 8 and 0.6 V tuning still fell through the spans that were read: at slow_cold 851.7 MHz over 80 to 160 ns against 849.74 MHz after about 500 ns, while codes 0 and 15 settled within 40 ns. The claim above that vsd and the plates move the frequency by less than 0.1 MHz after 120 ns was wrong at code 8. Scratch copies of the core bench's run folder (whole macro, extracted core, 600 ns, inner nodes saved) showed three slow nodes. The varactor gates' mean still fell about 60 mV when the tank started and came back through the 5.4 kohm gate resistors. The centring node vsd was pulled up by the varactors' rectified current, and the follower's 6.25 uA sink took about 100 ns to remove the charge from about 3 pF of cap and wells. The mirror gate pb dipped with the rail through its 2 pF cap to the rail when the tail current stepped up, and came back through the 20 kohm filter resistor. One change at a time at slow_cold, the error over 80 to 160 ns against the settled frequency was +1.9 MHz before, about 1.9 MHz with a 5 kohm pb filter alone, 1.5 MHz with 2 um gate resistors alone and 1.75 MHz with a four times larger follower alone. The three together gave 0.7 MHz with 2 um gate resistors and 0.22 MHz with 1 um. Halving vr6's filter cap changed little.

   The gate resistors are now rhigh 1u/1u (1.4 kohm, about 6% of tank loss), the follower carries 25 uA (four 4u fingers and a 1:4 sink, 19 uA more from the rail), and the pb filter is 5 kohm of rppd (1u/19u), so reference noise is filtered above 16 MHz instead of 4 MHz. The time constant at code 8 fell from about 65 ns to about 20 ns at typical and from about 80 ns to about 27 ns at slow_cold. The core, drift and model benches now run 200 ns and read from 120 ns, five time constants or more at every corner. The push bench keeps 80 to 160 ns, because its figure is the difference of two macros on one time grid that settle alike. A 600 ns copy of the push run folder at slow_cold (3.0 and 3.6 V macros) read a difference of 2.27 kHz over 80 to 160 ns, 2.48 kHz over 120 to 200 ns and 2.38 kHz over 400 to 600 ns, so the pushing it reports, 3.78 kHz/V, lies 0.18 kHz/V below the settled 3.97 kHz/V, against a limit of 400 kHz/V. The edges and core-alone benches, whose rows are read at codes 0 and 15, and the pn bench, whose carrier at 80 to 160 ns lies within 0.22 MHz of the settled one (about 0.005 dB of phase noise), keep 80 to 160 ns.

   Frequency at code 8 and 0.6 V in 20 ns slices (MHz, twice the divided frequency over whole periods of each slice). "Before" is the core at commit 43590dc, "after" the core of this note. The runs are copies of the core bench's run folder (``signoff sim signoff/gaurix.toml core --corner slow_cold``) with the stop time at 600 ns and the corner lines edited for the other corners.

   .. list-table::
      :header-rows: 1

      * - Slice (ns)
        - typ before
        - typ after
        - slow_cold before
        - slow_cold after
        - slow_hot after
        - fast_cold after

      * - 0 to 20
        - 886.51
        - 915.42
        - 883.53
        - 853.62
        - 850.42
        - 952.34

      * - 20 to 40
        - 883.44
        - 883.08
        - 855.27
        - 853.92
        - 851.65
        - 915.77

      * - 40 to 60
        - 882.28
        - 881.68
        - 854.01
        - 851.95
        - 850.30
        - 914.55

      * - 60 to 80
        - 881.60
        - 881.16
        - 853.12
        - 851.04
        - 849.77
        - 914.18

      * - 80 to 100
        - 881.12
        - 880.95
        - 852.42
        - 850.58
        - 849.52
        - 914.05

      * - 100 to 120
        - 880.77
        - 880.86
        - 851.86
        - 850.35
        - 849.40
        - 914.00

      * - 120 to 140
        - 880.50
        - 880.82
        - 851.40
        - 850.22
        - 849.33
        - 913.98

      * - 140 to 160
        - 880.31
        - 880.80
        - 851.04
        - 850.16
        - 849.30
        - 913.97

      * - 160 to 180
        - 880.17
        - 880.79
        - 850.76
        - 850.12
        - 849.28
        - 913.97

      * - 180 to 200
        - 880.07
        - 880.78
        - 850.54
        - 850.10
        - 849.27
        - 913.97

      * - 200 to 220
        - 879.99
        - 880.78
        - 850.37
        - 850.10
        - 849.26
        - 913.97

      * - 220 to 240
        - 879.93
        - 880.78
        - 850.23
        - 850.09
        - 849.26
        - 913.97

      * - 240 to 260
        - 879.89
        - 880.78
        - 850.12
        - 850.09
        - 849.26
        - 913.97

      * - 260 to 280
        - 879.86
        - 880.78
        - 850.04
        - 850.09
        - 849.26
        - 913.97

      * - 280 to 300
        - 879.83
        - 880.78
        - 849.98
        - 850.09
        - 849.26
        - 913.97

      * - 300 to 320
        - 879.82
        - 880.79
        - 849.92
        - 850.09
        - 849.26
        - 913.97

      * - 320 to 340
        - 879.80
        - 880.79
        - 849.88
        - 850.10
        - 849.26
        - 913.98

      * - 340 to 360
        - 879.79
        - 880.79
        - 849.85
        - 850.10
        - 849.26
        - 913.98

      * - 360 to 380
        - 879.79
        - 880.79
        - 849.83
        - 850.10
        - 849.26
        - 913.98

      * - 380 to 400
        - 879.78
        - 880.79
        - 849.81
        - 850.10
        - 849.26
        - 913.98

      * - 400 to 420
        - 879.78
        - 880.79
        - 849.79
        - 850.10
        - 849.27
        - 913.98

      * - 420 to 440
        - 879.77
        - 880.79
        - 849.78
        - 850.10
        - 849.27
        - 913.98

      * - 440 to 460
        - 879.77
        - 880.79
        - 849.77
        - 850.11
        - 849.27
        - 913.98

      * - 460 to 480
        - 879.77
        - 880.79
        - 849.76
        - 850.11
        - 849.27
        - 913.98

      * - 480 to 500
        - 879.77
        - 880.79
        - 849.76
        - 850.11
        - 849.27
        - 913.98

      * - 500 to 520
        - 879.77
        - 880.79
        - 849.75
        - 850.11
        - 849.27
        - 913.98

      * - 520 to 540
        - 879.76
        - 880.79
        - 849.75
        - 850.11
        - 849.27
        - 913.98

      * - 540 to 560
        - 879.76
        - 880.80
        - 849.75
        - 850.11
        - 849.27
        - 913.98

      * - 560 to 580
        - 879.76
        - 880.80
        - 849.74
        - 850.11
        - 849.27
        - 913.98

      * - 580 to 600
        - 879.76
        - 880.80
        - 849.74
        - 850.11
        - 849.27
        - 913.98

   The 0 to 20 ns slice holds the start-up, in which the divider runs free near 1.25 GHz until the growing tank takes it over (Divider and converter, "Metastable start"), so it is not a settling figure. Over the spans that are now read (120 to 200 ns) the new core reads 880.79 MHz at typ, 850.15 at slow_cold, 849.29 at slow_hot and 913.97 at fast_cold, within 0.04 MHz of its value at 600 ns. The old core read 880.26 and 850.94 MHz over the same span, 0.50 and 1.20 MHz above its own value at 600 ns.

Bank switching during calibration
   With the off-state plate bias, a bit switched on had to pull its bottom plates from about 0.5 V to 0 V through the 40 kohm plate resistors and the 50 kohm plate divider, and its switch stayed nearly off until they fell below its threshold. The sign-off run after the gate resistor change failed the count row at slow_hot (3.65 counts), where the count bench's bit 3 came on at time zero and the tank amplitude fell to 0.08 V at the window. A scratch copy of the core bench's run folder at typical, stepping code 8 to 12 at 100 ns with the bit-2 plate saved, read 846.9 MHz 145 ns after the step against 839.8 MHz settled, and the plate was still at 0.2 V after 250 ns. Every window after a code change would have counted a band still on its way. Each bottom plate now has a 1u/0.13u sg13_lv_nmos to ground with its gate on the switch gate, drawn beside the switch. The same step then read 840.98 MHz 70 ns after the step and 839.33 MHz settled, with the plate at 0 V within 70 ns. The core-alone step bench (code 7 to 8) still read 1.58 counts at typical, because the 4u hv PMOS that pulls sel up from vsw had under 0.9 V of gate drive and its bulk on the rail, so it charged the bit-3 switch gate with about 5 uA and took over 100 ns. A 10u hv PMOS with vsw raised from 0.89 to 0.95 V (rppd 156u) read 0.06 counts at typical and 3.08 counts at slow_cold, where sel3 still needed 50 ns to reach 0.45 V (scratch copy of the step run saving sel3, gate3 and vsw). The buffer PMOS is now a 10u/0.45u sg13_lv_pmos, which read 0.14 counts at slow_cold and 0.005 counts at fast_cold (``signoff sim signoff/vco_core.toml step --corner slow_cold,fast_cold -j 2``). Its gate sits on codeb, and its worst pair is drain to bulk, 1.265 V from a 1.25 V rail at slow_hot, code 0 and 0.2 V tuning (``signoff sim signoff/vco_core.toml alone -j 8``, every corner, code and tuning). A bit switched off leaves its plates near 0 V, and they rise toward 0.6 V over several hundred ns, but its off switch is open and the frequency moved by only 0.4 MHz over that time (code 8 to 0). The own row code_step (core-alone bench step, code 7 to 8, which switches bit 3 on and the three lower bits off) holds the count error over the first window after the step to 0.25 counts at every corner. The count bench now also sets the bridges' undefined level to the reset state (fast_start high, code 8), so its operating point has no code step at time zero.

Drawn core
----------

The VCO core of ip/vco_core.spice is drawn by layout/vco_core.tcl, a Magic script that places the kit's Magic device generators one device at a time and wires them by coordinates. ``make layout`` runs it through scripts/layout.tcl, adds EXTBlock (111/0) over every rppd and rhigh and nSD (7/0) over every rhigh with layout/finish_gds.py, because Magic writes neither, and writes build/layout/vco_core.gds. It then runs ``signoff run signoff/vco_core.toml --only drc,lvs,pex`` and the own rule check, and exits with 1 if any of them fails. ``make layout-gds`` only draws. The picture doc/vco_core_layout.png is made from the built GDS by ``klayout -zz -r layout/snapshot.py -rd gds=build/layout/vco_core.gds -rd png=doc/vco_core_layout.png -rd caption=TEXT``, and its caption names the commit that drew it.

The cell is 154 x 367 um (56,549 um2), with the coil side to the north. The tank is mirrored about the vertical axis through the cell centre, the p half to the west and the n half to the east. From north to south it contains:

- the fixed caps on the axis, cfix1 above cfix2, with the coupling caps beside them and the varactors and their vtune resistors below the coupling caps;
- the bank, one row a bit from bit 0 down to bit 3, each with cbp and cbn aligned on a 28 um wide switch zone in which the switch sits on the axis, the plate resistors on either side and the gate resistor below it;
- the cross-coupled pair, four 16-finger segments in the order xm1, xm2, xm2, xm1 with a shorted 2-finger dummy at each end and substrate ties above and below;
- the tail row in one n-well with the hv row below it: xtail0 on the axis, the legs to the west and the bias PMOS to the east, each hv leg switch under its leg, and the code level shift on the axis;
- the plate dividers on the axis and the follower bias to the east of them;
- the bias caps along the south edge, with rsw in the west channel and rvref and rbias in the east channel.

A substrate ring on Metal1 runs round the cell, and every tie strip is joined to it on Metal1. The sg13_hv devices lie in the thick-oxide marker that the generator draws round each of them, at least 1.4 um from any thin-oxide diffusion. The varactors are each drawn as three 40-finger rows and the pair devices as two 16-finger segments each, which LVS merges as parallel devices.

The tank is carried on TopMetal2. The p and n buses are 7 um wide, 18 to 25 um from the axis, and run from the north edge down to the pair, and ct is a 5 um bus on the axis from the hv row to the north edge. Every tank cap has its top plate on TopMetal1 under its own side's bus, tied to it through TopVia2. The fixed caps cross the tank: each one's top plate reaches its own side's bus on TopMetal1, and its bottom plate reaches the other side's bus through a Metal5 tab and TopVia1. Bottom plates are on Metal5, local straps on Metal3 and row lines on Metal4. The sel and plate lines of the four bits run on Metal5 within 10 um of the axis from the level shift up to the bank.

.. list-table::
   :header-rows: 1

   * - Port
     - Label layer
     - Place
   * - p, n
     - TopMetal2
     - north edge, 21.5 um west and east of the axis
   * - ct
     - TopMetal2
     - north edge, on the axis
   * - vreg
     - Metal4
     - south edge, east side
   * - vss
     - Metal1
     - substrate ring, south edge
   * - vtune
     - Metal4
     - south edge
   * - code0 to code3
     - Metal4
     - south edge, 5 um apart near the axis
   * - ibn
     - Metal3
     - south edge

``signoff run signoff/vco_core.toml --only drc,lvs,pex`` on the GDS of ``make layout`` at the commit named in the picture gave no violation in the kit's deck, an LVS match of 81 devices and 11 ports, and 1,578 fF of extracted wiring capacitance. The own check gave no LU.b and no wide-spacing violation. The run takes about 10 s.

The planted fault tests/faults/layout_swapped_plate.patch drops each bit's plate resistors onto its sel line. ``signoff run signoff/vco_core.toml --only faults`` redraws the core with ``make layout-gds``, and LVS catches it with four layout nets that each join a bit's sel and plate.

The core-alone bench (``signoff sim signoff/vco_core.toml alone --corner typ``) on the extracted netlist with merged fingers and on the schematic (``--schematic``) gave, with the fixed caps at their final 36.4 um:

.. list-table::
   :header-rows: 1

   * - Code, tuning
     - Extracted f
     - Schematic f
     - Extracted amplitude
     - Schematic amplitude
     - Largest sg13_lv terminal-pair voltage
   * - 0, 0.2 V
     - 1006.9 MHz
     - 1021.4 MHz
     - 0.449 V
     - 0.459 V
     - 1.248 V
   * - 0, 1.0 V
     - 966.7 MHz
     - 978.9 MHz
     - 0.422 V
     - 0.430 V
     - 1.248 V
   * - 15, 0.2 V
     - 826.8 MHz
     - 828.3 MHz
     - 0.401 V
     - 0.399 V
     - 1.248 V
   * - 15, 1.0 V
     - 803.3 MHz
     - 804.3 MHz
     - 0.391 V
     - 0.390 V
     - 1.248 V

Amplitude is the single-ended tank amplitude. The extracted core runs 0.1 to 1.4% lower in frequency than the schematic, most at code 0. Each tank node carries 179 fF of wiring, 129 fF of it to vss, and the bank's off-state plates gain 143 fF across their switches (76 fF on bit 3). At code 15 the same wiring is a smaller share of a larger tank. The largest sg13_lv terminal-pair voltage is the rail itself, from the drain of xfol to its body, in every run.

Finger-by-finger netlist
   Magic's netlist gives every finger as a device of its own (515 devices against 81 in the schematic), and signoff simulated it so. On that netlist the core-alone bench read 1.4% lower at code 0 and 0.8% lower at code 15 than the same layout with each transistor's fingers merged into one device of the schematic's finger count, and each run took about four times as long (the whole-macro edges run had not finished after 28 CPU minutes, against 8 minutes for the schematic). A .ac run of one varactor at typical, 0.6 V on the gate and 0.2 V on source and drain, gives 2.83 pF as one 600 um device with ng=120 and 3.06 pF as 120 devices of 5 um, because the kit's model adds each finger's edge terms once per device. ``make layout`` therefore takes Magic's netlist from ``signoff extract layout/extract.toml vco_core`` and merges the fingers of every MOS that share nets, model and length (scripts/merge_fingers.tcl, with its tests in tests/merge_fingers.test), keeping every wiring capacitor. signoff/vco_core.toml and signoff/gaurix.toml name the result as the core's extracted netlist, and the pex check compares it with the schematic and with Magic's capacitance.

Band after extraction
   With the first layout the core-alone bench read 977 MHz at code 0 and 0.2 V tuning at typical, 3.1% below the schematic, which would have left the slow corners under 960 MHz. The fixed caps were cut to 35.31 um, which then put the fast_cold band's lowest frequency at 847.8 MHz, 2 MHz inside the 850 MHz edge (core alone from 1.25 V). At 36.4 um the whole-macro edges bench reads 971.6 MHz at slow_hot (band_high, 11.6 MHz margin) and 835.6 MHz at fast_cold (band_low, 14.4 MHz margin), with lv_swing at most 1.235 V (``signoff sim signoff/gaurix.toml edges --corner slow_hot,slow_cold,fast_cold -j 3``).

Generator limits
   Magic's cap_cmim generator clamps w and l to 30 um, its own default, although the kit allows 5625 um2 a MIM (MIM.g). The caps are drawn with wmax and lmax of 75, so every cap has its schematic size. Every other device is drawn at exactly its schematic size.

Gate bar beside the strips
   With conn_gates, the generator's Metal2 gate bar of a device of 0.42 um or longer came 0.105 um from the full-length source and drain strips (M2.b in the kit's deck on a scratch hv PMOS). Devices of 0.42 um and longer are drawn with viasrc and viadrn at 70%, which shortens the strips.

Missing via2 cuts
   The first extraction found 385 sg13_lv_nmos against 11, with the varactor fingers open. Magic writes a Via2 cut only in a region of at least 0.2 um (a 5 nm border round the 0.19 um cut), and the straps drew 0.19 um regions on the strips. The regions are now 0.2 um, the width of the generator's strips.

Coupling cap open
   ccn's top plate was left open because its TopMetal1 bridge stopped short of the n bus. The bridges of both coupling caps now reach the bus beside cfix1.

Area and notch rules
   The kit's deck then found 50 Metal2 to Metal4 areas below 0.144 um2: the pads between two cuts of a via stack, the rhigh heads of 0.5 um width and the strips of the 1 um wide devices. Stack pads are at least 0.4 um square, resistor heads get a 0.6 um Metal2 pad, and the 1 um strips are widened to 0.3 um. Widening the hv NMOS strips upward came within 0.135 um of the gate pad, which is 0.39 um high where only one gate contact is drawn, so they are widened downward only. Two via2 on a dummy's 1.02 um gate bar broke V2.b (one cut is placed on a bar under 1.2 um), the bit-0 gate jog left a 0.155 um notch at the bar's via pad (the jog now runs along the whole bar), and the tail row's vreg line ended 0.2 um from the well tap riser on Metal4 (the line now overlaps it).

Bank steps
   The band overlap row of the whole macro caught a bank drawn off its binary ratio (tests/faults/bank_ratio.patch, bit 2 at the size of bit 1) only through the model bench, about 13 CPU minutes a fault run. The bank's own figure is its step: tb/bank.spice runs the extracted core alone from a 1.2 V rail at 0.6 V tuning, takes the tank capacitance from an .ac at 900 MHz at code 0 and with each bit alone, and scripts/post_bank.tcl adds the bits up into the 15 code steps and reports the largest departure from the mean step, in steps (bank_dnl_lsb). A step below zero puts two bands out of order, and the own row bank_dnl of signoff/vco_core.toml holds the departure at 0.5 LSB, so every step is at least half the mean step. At typ the bits read 165.93, 334.61, 670.77 and 1339.4 fF, equal to the model bench's to 0.02 fF, and the departure 0.017 LSB; with the fault patch applied, 309.56 fF for bit 2 and 2.69 LSB, in the step from code 7 to 8 (the step from 3 to 4 falls 2.33 LSB below its mean) (``signoff sim`` of each, about 4 s). The fault now names that row, and runs with the drawn core's configuration.

LO buffer
---------

Input drive
   Direct 0.5 pF coupling put 1.36 V from gate to substrate on the buffer's input at fast_cold. A 0.3 pF and 0.25 pF capacitive divider brings it to 1.20 V and loads each tank node with only 0.15 pF.

Divider and converter
---------------------

Metastable start
   The divider's latches are symmetric, so at the operating point both master nodes sit at the same voltage. The first cut made one master load 1% longer so that a run would leave this state, which put a bench aid into the product. With equal loads and nothing else changed, the typical core run still divided, but only because the operating point left 1.9e-13 V of solver residue across the master latch, which grew to 12 mV within 1 ns. A start that rests on residue can change with the order of the nodes, for example once the extracted core is simulated. The loads are now equal. Every whole-macro bench holds the master latch 50 mV apart during the operating point (an .ic on the master outputs, divq_p and divq_n, which are ports of the drawn divider and so reach its extracted netlist) and releases it at time zero, as the tank kick starts the tank. The divider then runs free near 1.25 GHz until the clock from the growing tank takes it over.

   The own row divider compares twice the divided frequency with the tank frequency over the settled span of the core bench (150 to 300 ns in the runs below, 80 to 160 ns after the varactor gate change, 120 to 200 ns since the settling change at code 8) and allows 0.1%. The four corners read 0.0006 to 0.0012%, and 40 mismatch samples (ten at each corner) read at most 0.0015% (``signoff sim signoff/gaurix.toml core --corner typ,slow_hot,slow_cold,fast_cold -j 2``). The count row, which counts div_clk in the logic against the tank frequency, reads 0.06 to 0.58 counts at the four corners (``signoff sim signoff/gaurix.toml count`` at typ, then at slow_hot, slow_cold and fast_cold). With div_clk saved for the check only, the edges runs at slow_hot and slow_cold and the push, drift and pn runs at typical divided by two within 0.002% in every macro. Those save lines are not kept in the decks.

   The mismatch samples of the divider run in a bench of their own, divider_lock (tb/divider_lock.spice, scripts/post_divider_lock.tcl): the whole macro at code 8 and 0.6 V for 100 ns, with twice the divided frequency held to the tank's from 40 ns to the end. A ratio of two frequencies taken over one span needs no settled frequency, only a settled amplitude at the divider's input and a span long enough that one slipped cycle shows (1.9% over 60 ns against 1.4% over the core bench's 80 ns). A scratch copy of the bench run to 200 ns at typ (``signoff sim`` with --samples 0) read in 20 ns slices:

   .. list-table::
      :header-rows: 1

      * - Span, ns
        - Tank, MHz
        - Twice div_clk, MHz
        - Tank amplitude, V
        - Ratio error
      * - 20 to 40
        - 883.217
        - 883.202
        - 0.3708
        - 0.0016%
      * - 40 to 60
        - 881.783
        - 881.821
        - 0.3708
        - 0.0044%
      * - 60 to 80
        - 881.250
        - 881.269
        - 0.3707
        - 0.0022%
      * - 80 to 100
        - 881.039
        - 881.044
        - 0.3706
        - 0.0005%
      * - 100 to 120
        - 880.949
        - 880.950
        - 0.3706
        - 0.0001%
      * - 140 to 160
        - 880.888
        - 880.889
        - 0.3705
        - 0.0001%
      * - 180 to 200
        - 880.875
        - 880.877
        - 0.3705
        - 0.0002%

   The amplitude is within 0.1% of its final value from 20 ns, while the frequency still falls by 0.9 MHz to 200 ns, which the core bench's rows wait for and this ratio does not. Over 40 to 100 ns the copy read 0.0013%, over 120 to 200 ns 0.0001%. The ten samples of divider_mismatch at typ read 0.0011 to 0.0029% (``signoff sim signoff/gaurix.toml divider_lock --corner typ -j 5``), and the 11 runs took 790 s of CPU time on five cores beside a make warm run, against about 125 s a sample in the 200 ns core bench.

   On the first cut's core, lv_swing at slow_cold read 1.3172 V with the new start against 1.3138 V before, on the same pair (gate to drain of the bit-2 switch at code 15), with the peak at 27.9 ns during start-up. The opposite start polarity gave the same 1.3172 V (``signoff sim signoff/gaurix.toml edges --corner slow_cold``). That pair no longer sees the rail since the switch gates moved to 0.95 V (VCO core, "Bank switch gate").

Unused rail port
   cml2cmos runs from vdd_dig alone, but the first cut gave it a vreg port that nothing inside used, and the top level tied the rail to it. The port is removed from the cell and from its instance in gaurix.

Starved latch stack
   With the clock re-biased to 0.7 V the tail node fell to 0.08 V, and a 28 um mirror gave 17:1 instead of 14:1 because narrow and wide devices have different thresholds. The clock is re-biased near 0.97 V and each tail is 14 units of the reference device.

Racing with slow edges
   With equal track and hold pairs both latches were half transparent during a slow sine edge, so the loop failed at 800 MHz at slow_hot. The hold pair is now four times the track pair.

Quadrature mode
---------------

In quadrature mode the two latches of div2 drive the mixers of an image-reject receiver: the slave latch (div_p, div_n) through one iq_buffer to lo_i and the master latch (divq_p, divq_n) through an identical one to lo_q. Each latch output carries one iq_buffer input and one converter input, the real cml2cmos on the slave and a second, complete cml2cmos on the master whose output drives only its own wire. quad_en switches both iq_buffer tails through an sg13_hv level shift on the rail. The rows judge the whole macro at code 8 and 0.6 V tuning (quad bench, 200 ns read from 120 ns) and the drawn divider alone (signoff/div2.toml, 40 ns read from 20 ns).

Divider top frequency
   The plan expected the added loads to pull the 640 ohm latches down to 0.8 to 0.9 GHz at slow_hot. On the schematic with every load in place the first-cut latches still divided 2.4 GHz at slow_hot, so the tails stay at 0.7 mA and no current was added for the quadrature loads. After the resize below they divide 1.8 GHz at slow_hot on the schematic, and the div_top row holds 1.05 GHz at every corner on the extracted divider.

Latch mismatch
   With mismatch in div2 alone, 20 paired seeds at slow_hot gave a phase error spread of 0.62 degrees at 1 sigma (worst 1.83 degrees) for the first-cut pairs (clock 20u/0.13u, data 6u/0.13u, hold 24u/0.13u, loads rppd 1u/2.2u). Every pair and load now has four times that area at the same ratios (40u/0.26u, 12u/0.26u, 48u/0.26u, rppd 2u/4.4u), and the same seeds gave 0.36 degrees (worst 1.29 degrees). The divider's clock inputs now load the LO buffer with 163 fF a side at 868 MHz against 79 fF before (.ac of the schematic with its quadrature loads), so the core-alone and model rail benches load lo_p and lo_n with 180 fF instead of 60 fF.

LO buffer offset
   The LO buffer's input pair sets the clock duty cycle at the divider, and one percent of duty error is 1.8 degrees of I/Q phase. The pair went from 20u/0.13u to 40u/0.26u, and the shunt caps from 12.9 um to 10.8 um a side, so the tank sees the same load: 149.9 fF a node at typ against 150.5 fF before, 139.7 against 137.2 fF at fast_cold and 160.5 against 163.5 fF at slow_hot. Mismatch in this pair alone moved the phase by 0.04 degrees at 1 sigma.

Unequal wire estimates
   On the schematic the slave outputs carried 20 fF of estimated wiring (10 fF in div2 and 10 fF between blocks) and the master outputs 16 fF. That alone gave 0.31 to 0.39 degrees of phase error over the corners, and 0.009 degrees with equal estimates. The drawn divider puts 22.1 fF of wiring on each of master_p, master_n, out_p and out_n, and its schematic has no wire estimates since it is drawn.

Tail switch
   The first iq_buffer switched its tail gate between the divider's reference line ibp_div and vss. When quad_en rose, the two tail gates (about 1 pF) took their charge from the line, which holds about 1 pF of divider tail gates, and pulled it from 0.47 to 0.31 V at typ. The divider's swing collapsed for about 15 ns and div_clk lost cycles: the toggle bench read 5.04 tank cycles of period error at slow_cold (``signoff sim signoff/gaurix.toml toggle --corner slow_cold``). The tail gate now stays on the reference line in both modes and a 40u/0.13u switch in the tail's drain turns the current on and off. The same run then read 0.24 tank cycles, a step in the divider's delay when quad_en falls and the rail load drops by 2 mA, with no lost edge. The quad_toggle row allows 0.5 tank cycles, half the reading of a half-cycle jump.

Tail and loads
   22 units of the 4u/0.5u reference make about 1.0 mA at typ, because the tail node sits near 0.2 V against the diode's 0.47 V and loses about 9% of the ratio. The 0.94 kohm rppd loads give 0.35 V single-ended amplitude at the mixer at slow_hot from the macro's rail. A larger load leaves the tail too little headroom at the low output level. Longer input pairs, tried for a smaller gain spread, lost amplitude at slow_hot: the divider-alone bench at a 1.15 V rail read 0.339 V with 10u/0.13u, 0.322 V with 20u/0.18u and 0.295 V with 20u/0.26u (``signoff sim signoff/div2.toml alone --corner slow_hot --schematic --samples 0 --at fin=0.868e9``), so the pair stays at 10u/0.13u. With quad_en low each buffer draws 0.06 uA at typ and 0.39 uA at slow_hot.

Crossings
   ``make crossings BENCHES=quad`` ran the quad bench at the four crossings on the circuits of commit 587ae01, and every quadrature row was met: image rejection 80.8 to 94.6 dB, amplitude 0.301 V at cross_fast_hot (ff, 3.0 V, 125 C, bcs), 0.366 V at cross_ff_wcs, 0.377 V at cross_ss_bcs and 0.401 V at cross_slow_cold, and supply current 7.9 to 9.3 mA. The amplitude has only 1 mV of margin at cross_fast_hot. The buffer's inputs are DC-coupled, so the on device's source follows the latch's high level and clamps the low output level near the rail less a gate-source voltage, which is smallest at ff and 125 C. More margin would take AC-coupled inputs re-biased lower, which was not tried.

Rail load
   The quad bench read a rail load of 7.0 to 8.9 mA in quadrature mode, 8.9 mA at fast_cold, above the 8 mA full load of the rail, regulator noise and regulator stability rows. Those rows are repeated at about 10 mA (rail_quadrature, rail_quadrature_mismatch with 30 samples at each corner, regulator_noise_quadrature, regulator_stability_quadrature), and the startup bench runs the same load between its full and 1 mA loads. The 20u/9.1u rppd load draws 9.83 mA at typ and 10.92 mA at fast_cold (``signoff sim signoff/gaurix.toml rail --corner typ`` and ``--corner fast_cold``, ``--at load_length=9.1e-6``).

Mismatch at every corner
   signoff runs the samples of a row without a corner list at the typical corner only, so the locked row div_quadrature first judged ten samples at typ (45.97 dB at worst in the sign-off run of .ci/run at commit 587ae01), and an own row ran the same seeds at each corner (43.81 dB at slow_hot). The locked row now names the four corners itself, and the own row was removed. With the 2u/5.2u latch loads it read 43.75 dB at worst, at slow_cold (``signoff run signoff/div2.toml -j 2``, 565 s of CPU time).

Planted faults
   The first fault tried was the dummy converter left off the master latch (tests/faults/quad_no_dummy.patch). It moved image rejection at typ from 48.95 to 40.10 dB on the schematic divider, which the 35 dB row does not catch, so it stood as a listed miss. The systematic row below catches it at every corner, and it now runs in signoff/gaurix.toml. The other quadrature fault is a copied instance line, in which the Q buffer takes the slave latch (tests/faults/quad_copied_input.patch): image rejection reads 0 dB and quad_image fails (slow_hot, ``signoff sim signoff/gaurix.toml quad`` on a patched copy).

Tail ramp at a mode change
   A copy of the toggle bench that saved the rail showed quad_en rising (both tails, about 1.9 mA) take the rail from 1.197 to 1.094 V within about 20 ns at typ, and quad_en falling lift it to 1.262 to 1.266 V, above 1.25 V to the end of the 200 ns run at slow_hot. The regulator's loop crosses over near 2.5 MHz and its PMOS pass device cannot sink, so only the load brings the rail back down. The tank moved 0.4 to 0.5 MHz with each step. The iq_buffer's tail switch gate now slews. About 1.8 uA mirrored from the divider's reference charges and discharges 1.4 pF on the gate, so each tail ramps over 250 to 350 ns at typ and about 500 ns at slow_hot, after a delay while the gate crosses its threshold. A 0.9 pF gate took the rail to 1.149 V at cross_fast_hot.

   A whole-macro toggle run through both full ramps (quad_en raised at 40 ns, lowered at 650 ns, 1.2 us at a 50 ps step) read 1.1547 to 1.2279 V at fast_cold and 1.1684 to 1.2384 V at slow_hot, and took 8.8 CPU minutes a corner. Four corners would add about 30 CPU minutes to CI, which has no room for them, and a 25 ps or 9 ps step cost about the same, because the divider's edges set the step. The rail rows therefore run in their own bench, toggle_rail, with the bandgap, the regulator, the divider's reference diode and both iq_buffers on transistors, the core's and the divider's rail currents in rppd, and the divider's outputs held at their latch levels. A divider with a still clock runs free as a ring and the converters ring with a still input, so both were taken out of that deck, and the converters draw from vdd_dig alone. On the same edges the deck read 1.1556 to 1.2269 V at fast_cold and 1.1692 to 1.2363 V at slow_hot, within 2 mV of the whole macro, in 4 to 5 s a corner. It now raises quad_en at 40 ns and lowers it at 900 ns and fails where the tail current still moves before an edge or at the end. The toggle bench keeps its 200 ns whole-macro run for quad_toggle, with quad_en raised at 40 ns and lowered at 140 ns, so it reads the divider through both edges, where the gate's charge paths switch, but not through the whole ramps.

Stand-in tank amplitude by corner
   The divider-alone bench chose its stand-in tank amplitude from the supply and temperature alone, so cross_fast_hot borrowed slow_hot's value, 0.299 V at code 15 against its own 0.371 V. The deck now tells corners apart by the kit's oxide and capacitor factors as well and fails at a corner it has no entry for. The entries come from the core bench at code 15 and 0.2 V tuning at every corner and crossing.

Quadrature amplitude at fast and hot
   quad_amplitude read 0.302 V at cross_fast_hot and at the 3.6 V crossing cross_sleep_hot against 0.3 V. The latch swung only 0.38 V peak to peak there, so the off device of each iq_buffer pair kept about 0.45 V of gate drive and never turned off. Six changes to the buffer alone, on the divider-alone bench at a 1.19 V rail, gave 0.237 to 0.303 V:

   .. list-table::
      :header-rows: 1

      * - Change
        - Amplitude
      * - pair 14u wide
        - 0.301 V
      * - loads 10% higher
        - 0.296 V
      * - loads 10% lower
        - 0.3005 V
      * - tail 14% higher
        - 0.2925 V
      * - tail 14% lower
        - 0.3031 V
      * - sg13_hv pair
        - 0.237 V

   The latch loads are now rppd 2u/5.2u instead of 2u/4.4u. The quad bench then read at least 0.384 V at the four corners (slow_hot) and 0.340 V at both hot crossings (``make crossings BENCHES=quad``), and the divider still divides 1.05 GHz at every corner (div_top 0.0015% at slow_hot).

Systematic image rejection
   The plan gives load and wiring imbalance a 0.3 degree share of the quadrature error, and no row held it. At equal gain, 0.3 degrees of phase error gives 10 log10((1 + 2 cos p + 1) / (1 - 2 cos p + 1)), which is 20 log10(cot 0.15 deg) = 51.6 dB. The own row quad_image_systematic holds quad.irr_db, read without mismatch, to that figure at every corner. It read at least 76.3 dB (slow_cold), and the quad_no_dummy fault read 42.4 to 45.9 dB at the four corners (quad bench on a patched copy, 93 to 106 s a run).

Calibration logic
-----------------

Library name
   vlnggen takes the library name from a .v source only, so with .sv sources it writes a file named ``.so``. scripts/build_cosim.tcl renames it.

One instance a run
   ngspice's Verilator wrapper keeps its state in shared static variables, so only one d_cosim instance of the library can be used in a run.

Reset at time zero
   The logic bench first lowered rst_n at time zero, and Verilator saw no falling edge there, so the flops with an asynchronous reset kept their initial values and the first case read code 0 instead of 8 while reset was held. The bench now starts with rst_n high and lowers it two reference cycles later. The Icarus reset test starts every input at x, so its first assertion is an edge.

Band table lines
   Verilator's $sscanf returns -1 instead of the number of converted fields when the line ends before a trailing conversion, so the check for text after the frequency rejected every line of the band table. The bench now converts the code and the frequency on their own and tests for a third field separately.

Flow and clock gate
   ``make flow`` (scripts/flow.tcl) runs the stock OpenROAD flow on gaurix_cal through detailed routing, the final report and the kit's minimal deck, then times the routed layout in one OpenROAD session for each corner. The flow reads flow/gaurix_clock_gate.v, which places the kit's sg13g2_lgcp_1, in place of the behavioural rtl/gaurix_clock_gate.sv that Verilator builds. The slow corner is timed with the wiring RC 11% above the extracted value and the fast corner 11% below. The deck's density rules are not counted in route_violations, because each is judged over the whole chip or an 800 um window, larger than the block, and is left to the fill of the whole chip. They gave 15 markers on the unfilled block.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Slow, 1.08 V, 125 C
        - Fast, 1.32 V, -40 C
      * - Setup slack
        - 0.077 ns
        - 1.015 ns
      * - Hold slack
        - 0.275 ns
        - 0.116 ns

   The run with power-down (``tclsh scripts/flow.tcl``) met all three rows with no routing, antenna or deck violations, with the 5% derate of the SDC in every slack. It placed 882 cells without fill, 72 of them flops, in 11619 um2 on a 192.5 x 192.5 um die and took 6.9 min of wall time on two threads, most of it in detailed routing. The first cut without power-down placed 921 cells and read 0.093 and 0.952 ns of setup slack.

Crossing exceptions lost
   The first SDC named the synchroniser flops with escaped brackets (``gate_sync\[0\]*``). OpenSTA matches brackets in an instance name literally, so every crossing pattern matched nothing, read_sdc only warned, and the count bus was timed as a div_clk to clk_ref path at -5.4 ns. The patterns are now written without escapes, and scripts/flow.tcl fails when a timing session warns that a name matches nothing.

Reference period
   With clk_ref at 38.462 ns against the 1.923 ns count clock, OpenSTA found no common period between the two clocks. The SDC now sets the reference period to exactly 20 count periods (26 MHz against 520 MHz), so any crossing left out of the SDC is timed at a true edge relation and shows as a failure.

Power-down in the logic
   pd and a low rst_n set two flops in each clock domain asynchronously, which release two edges after both are gone, so a pd pulse of any length gives a whole sleep and wake. Their outputs clear the sequencer and the window count, while the code, the done flag and the kept counts are cleared by reset alone. pd gates clk_ref at the root of the reference tree with the kit's sg13g2_lgcp_1, so no flop sees a reference edge while pd is high and the reference may stop. The gate's latch can go metastable when pd moves at a rising reference edge, and a runt edge can then reach the flops, but on a rising pd the sequencer is being cleared and on a falling pd it is still held clear, so a runt can only disturb search state that the wake throws away.

Done one cycle after the final code
   pd clears the sequencer asynchronously, so a pd edge on the clock edge that wrote the final code could have left done high with only some code bits written. The done flag now rises one cycle after the final code, and a mutant of the logic bench that sets it with the code gave 381 failures. The logic bench has 309 cases with pd in every window and both halves of every gap, while settling, at and after done, short pulses at five phases and three widths, second sleeps inside a warm wake, and the reference stopped low and high. Of six mutants tried on copies, five were caught (tie_reversed 21, gate never closing 48, done with the code 381, pd not captured 370, done cleared on a wake 126) and one, a window opened on a warm wake, cannot be seen at the outputs because the count clock stays gated.

Gate enable unconstrained
   In the first flow run with power-down, check_setup listed the reference gate's enable as unconstrained, because pd had no input delay and the bound on it never reached the latch's setup check. ``set_input_delay 0 -clock clk_ref`` on pd gives that path 1.56 ns of slack at slow and moved no other slack.

Model
-----

The calibration benches run the VCO as a Verilog-A model, model/gaurix_vco.va, which ``make model-build`` compiles with OpenVAF into build/model/gaurix_vco.osdi. The model integrates the phase of the divided output on an internal node and has no events, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but the results are wrong.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - input
     - supply, sensed for the rail's line sensitivity
   * - vss
     - ground
     - reference of every port
   * - vtune
     - input
     - tuning voltage
   * - code3 to code0
     - input
     - band code, read with a smooth threshold at vdig/2
   * - run
     - input
     - below vdig/2 the phase stops and div_clk is held low
   * - div_clk
     - output
     - vdig/2 (1 + tanh(5 sin 2πφ)), rising as φ passes each whole cycle
   * - f_ghz
     - output
     - VCO frequency in GHz, so that a .dc or .op of the model gives the band table

The tank capacitance is the sum of its parts, and the frequency is that of the coil with its series loss:

.. code-block:: text

   C     = c_fixed + sum over k of bit_k c_bitk + c_var(vtune) + c_pair_ls + c_rail (rail - rail_ref)
   rail  = rail_3v3 + rail_line (vdd - 3.3)
   ω²    = 1 / (l_coil C) - (r_coil / l_coil)²
   dφ/dt = run ω / (4π)

c_var is linear between its points at 0.2, 0.3 ... 1.0 V and holds its end values outside them. The phase node carries a 1 nF capacitor with a 1 pS leak, which gives the operating point a solution while run is low and costs 5e-8 of frequency over 100 us.

Parameters
   ``model::parameters DIR`` (scripts/model_params.tcl) runs the block simulations at the corner of the environment in folders under DIR, with decks that include signoff's ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the core is the extracted one. It returns a dict, and ``model::card PARAMETERS NAME`` turns it into a ``.model NAME gaurix_vco`` line. The admittance runs put a 0 V ammeter in each tank line between the coil and the macro, so the coil stays out of the measured admittance, and they work at the tank pins only, so no node of the bank is named. Nothing is taken from the transistor run that the bench compares with.

   .. list-table::
      :header-rows: 1

      * - Parameter
        - Run
      * - l_coil, r_coil
        - .ac of ip/coil.spice alone at 900 MHz, Z = r_coil + jω l_coil
      * - c_fixed
        - .ac of the whole macro at its operating point (own rail, buffer, divider and loads), code 0 and 0.2 V. It holds the pair, the buffer input, the wiring, the off bank and the varactors at their low end
      * - c_bit0 to c_bit3
        - the same run at codes 1, 2, 4 and 8 against code 0, all at 0.6 V
      * - c_var_0p2 to c_var_1p0
        - the same run at code 0 from -0.2 to 1.4 V in 50 mV steps, averaged over the gate swing and less c_fixed
      * - c_pair_ls
        - two driven runs at code 8 and 0.6 V, less the small-signal tank and the varactor's own averaging at 0.6 V
      * - rail_3v3, rail_line, rail_ref
        - tb/line.spice, bandgap and regulator at full load at 3.0 and 3.6 V. rail_ref is the line's rail at the corner's supply
      * - c_rail
        - .ac of the core, buffer and loads from a set rail 25 mV below and above the macro's own rail, code 8 and 0.6 V
      * - vdig
        - the corner's logic supply

   Each admittance is Y = (i_p - i_n) / 2 over v_p - v_n at 900 MHz, and the capacitance is Im(Y)/ω. The driven runs put a sine across the tank at the frequency that the small-signal tank gives at code 8 and 0.6 V, at 0.35 and 0.45 V single-ended, for 120 ns at a 9 ps maximum step with trapezoidal integration. They run the core with its buffer and loads from a set rail at the macro's own rail, because the whole macro took 42 s for 100 ns against 25 s. The fundamental of the tank current over whole cycles from 80 to 120 ns gives the large-signal conductance and capacitance at each swing. The swing of the oscillator is where the core's conductance balances the coil's loss, R/(R² + ω²L²). The switched pair's fundamental current saturates, so the core's conductance is taken as g_tank - k/A through the two driven points, and the capacitance and the varactor gate's swing are interpolated in A to that point. The varactor table is the small-signal C-V of the code-0 sweep averaged over that gate swing, C_eff = (2/π) ∫ C(V0 + A cos t) sin² t dt over 0 to π.

Bench
   The command bench ``model`` (scripts/model.tcl, ``make model`` at every corner, one corner at a time) starts the transistor run of tb/core.spice (code 8, 0.6 V, 200 ns, 9 ps, trapezoidal, frequency from 120 ns, through ``model::adapt`` with its stop time) and runs the parameter runs one at a time beside it, so it uses two cores. It prints every term of the capacitance, the coil, the rail, the balance swing and the gate swing, the band table of the model's own .dc at 0.2, 0.6 and 1.0 V as note lines, and overlap_min_pct, the least overlap of adjacent bands, (f(k+1, 0.2 V) - f(k, 1.0 V)) over the narrower band's width. It runs the compiled model for 200 ns at code 8 and 0.6 V at the corner's supply, reads twice the div_clk frequency after 20 ns as f_model_mhz, and prints mid_error_pct against f_transistor_mhz. It exits with 1 when a run fails or a figure cannot be read. The ngspice runs load the kit's OSDI libraries and the compiled model from a .spiceinit of their own, because signoff hands a command bench no OSDI list.

Results
   The model bench of the sign-off run of .ci/run at commit dd98982 gave, with the transistor frequency read from 120 to 200 ns of the 200 ns run at every corner:

   .. list-table::
      :header-rows: 1

      * - Figure
        - typ
        - slow_hot
        - slow_cold
        - fast_cold
      * - c_fixed (pF)
        - 4.930
        - 5.336
        - 5.339
        - 4.527
      * - c_bit0 (pF)
        - 0.1659
        - 0.1837
        - 0.1839
        - 0.1480
      * - c_bit1 (pF)
        - 0.3346
        - 0.3704
        - 0.3706
        - 0.2986
      * - c_bit2 (pF)
        - 0.6708
        - 0.7424
        - 0.7427
        - 0.5986
      * - c_bit3 (pF)
        - 1.3394
        - 1.4826
        - 1.4832
        - 1.1950
      * - c_var at 0.2 V (pF)
        - 0.0007
        - 0.0011
        - 0.0003
        - 0.0005
      * - c_var at 0.6 V (pF)
        - 0.2412
        - 0.2417
        - 0.2559
        - 0.2374
      * - c_var at 1.0 V (pF)
        - 0.4438
        - 0.4548
        - 0.4790
        - 0.4214
      * - c_pair_ls (pF)
        - -0.0006
        - -0.0639
        - -0.0945
        - 0.0841
      * - c_rail (fF/V)
        - -185
        - -177
        - -235
        - -170
      * - l_coil (nH)
        - 5.0001
        - 5.0001
        - 5.0001
        - 5.0001
      * - rail_line (mV/V)
        - 0.037
        - 0.092
        - 0.024
        - 0.021
      * - balance swing (V)
        - 0.371
        - 0.313
        - 0.347
        - 0.432
      * - gate swing (V)
        - 0.221
        - 0.199
        - 0.217
        - 0.237
      * - overlap_min_pct
        - 62.7
        - 59.6
        - 61.8
        - 65.0
      * - f_model_mhz
        - 881.42
        - 850.14
        - 850.91
        - 914.80
      * - f_transistor_mhz
        - 880.79
        - 849.29
        - 850.15
        - 913.97
      * - mid_error_pct
        - 0.072
        - 0.100
        - 0.089
        - 0.091
      * - parameter runs, CPU s
        - 89
        - 86
        - 106
        - 85
      * - transistor run, CPU s
        - 75
        - 74
        - 75
        - 82

   The model reads high at every corner, by 0.072 to 0.100%. The coil reads 1.15 ohm of series loss at every corner. Code 15 lies within 2 fF of code 0 plus the four bits, so the bits add. The CPU times are those of the runs on the shared cores of CI. Before the settling change at code 8, the bench read mid_error_pct of 0.141, 0.132, 0.199 and 0.127% at typ, slow_hot, slow_cold and fast_cold against a transistor run read from 100 to 200 ns that had not settled, and 0.31% at slow_cold against the settled frequency. The parameter runs were not changed. At slow_cold the changed core moved the model's frequency from 852.25 to 850.91 MHz, and the transistor frequency, read from the new span, from 850.55 to 850.15 MHz.

Driven runs before they settle
   The driven capacitance still rises after the drive starts, by about 14 fF from 40 to 60 ns and by less than 1 fF from 280 to 300 ns at typical. The gate's mean drops 65 mV when the drive starts and recovers with a tail of about 65 ns, as in the transistor start-up (VCO core, "Varactor gate settling"). A 300 ns run reached 6.467 pF at 0.35 V against 6.452 pF at 100 to 120 ns. The transistor frequency drifts the same way, 849.8, 849.1 and 848.8 MHz over 60 to 120, 120 to 180 and 180 to 240 ns at slow_hot. The driven runs stop at 120 ns to keep their CPU time under a minute each, so the capacitance reads about 10 fF below its mean over the transistor run's 120 to 240 ns, and the model about 0.08% high in frequency. That is the main share of mid_error_pct, and it is left in. These figures are of the core before the settling change at code 8, with 5.4 kohm gate resistors; the driven runs were not timed again on the changed core, whose gates recover faster in the oscillator runs (VCO core, "Settling at code 8").

Balance swing
   The first cut interpolated the core's conductance linearly in A between the two driven swings. At slow_hot the balance fell outside them, at 0.318 V, while the transistor run's tank swings 0.329 V single-ended over 120 to 240 ns, and mid_error_pct read 0.212%. With g_tank - k/A through the same two points the balance reads 0.327 V there. At typical the same change moved the balance from 0.391 to 0.386 V and mid_error_pct from 0.078% to 0.141%, because the capacitance grows by about 1.4 fF per mV of swing.

Operating points in the admittance run
   Each new code or tuning point of the .ac run starts its operating point from the last one, and ngspice reports a singular matrix at some of them before gmin stepping solves them. The first bench took that warning as a failed run. It now fails on an aborted run, an iteration limit or a missing end line, and the tank run must give all six codes and every sweep point.

Printed digits
   ngspice echoes six digits, so the rail at 3.0 and 3.6 V differ by only a few counts and their difference gave the line sensitivity to 10 uV. The bench takes the line run's own rail_line_mv_v, which is computed inside ngspice. An indexed vector in an echo (``$&f[0]``) printed nothing, so the band deck copies each point to a plain vector first.

Deck rewriting
   The model and cal commands once shortened or lengthened tb/core.spice by a literal map of its tran line. When the bench's line changed, the map did nothing and the transistor run kept the bench's stop time without a failure, and the band deck was written twice with two tuning grids. ``model::adapt PATH STOP`` (scripts/model_params.tcl) is now the one procedure that adapts a bench for both commands: it puts signoff's header and netlist after the title, makes the includes absolute, writes the end line before the one .endc, and sets the stop time of the one tran line. It fails when the deck has no .endc or more than one, and when a stop time is asked and the deck has not exactly one tran line. tests/model.test holds the cases adapt_stop (tb/core.spice to 200 ns), adapt_no_tran (tests/cases/deck_without_tran.spice with a stop time, which must fail) and adapt_without_stop. ``model::band_deck`` writes the one band deck (one .dc over 0.2 to 1.0 V in 0.1 V steps at the given codes) and ``model::bands`` reads it, for the model bench's table and for the cal command's chosen bands.

Planted fault
   tests/faults/bank_ratio.patch draws the bit-2 capacitors at the size of bit 1 (22.15 um a side) in ip/vco_core.spice and layout/vco_core.tcl. ``make layout`` on a patched copy passed DRC and LVS and extracted 22.15 um caps. The model bench at typical on that copy (``signoff sim signoff/gaurix.toml model --corner typ``) read c_bit2_pf = 0.310 and overlap_min_pct = -20.2 between codes 7 and 8, and missed the overlap row. The [[fault]] entry in signoff/gaurix.toml rebuilds the layout with ``make layout``.

Calibration
-----------

The command bench ``cal`` (scripts/cal.tcl, ``make cal CORNER=slow TEMP=125`` picks the corner slow_hot) runs at each corner in four steps. The model's parameters come from ``model::parameters`` as in the model bench. The transistor start-up time is the time at which the rail (within 5 mV) and vbg (within 2 mV) stay at their final values in a run of the bandgap and regulator at full load from a 1 us supply ramp with every node discharged, at a 2 ns step, with fast_start driven as the logic drives it (high from reset until 32 reference cycles before the first window). The oscillator's build-up from the kick to 90% of its amplitude comes from 100 ns of the core bench at its 9 ps step, started on the regulated rail, and is added to it. The bench fails when that sum falls after the first window opens. The model then runs with the logic in d_cosim from the same supply ramp, with reset released when the supply reaches 3.0 V, settle 96, div_clk held off by the model's run input until the start-up time, and the code fed back to the model through dac bridges and 200 ohm. One run is made for 282 counts and one for 267. The chosen band's reach comes from the model's frequency output at 0.2 and 1.0 V tuning at that code, and reach_margin_mhz is the smaller of the two targets' reach, done_us the later of their done times.

A first cut of the bench ran the start-up's oscillator part for the core bench's whole run, although the build-up takes 13 to 17 ns at the four corners. It now runs 100 ns. The runs at slow_hot, slow_cold and fast_cold (``signoff sim signoff/gaurix.toml cal --corner slow_hot,slow_cold,fast_cold -j 3``) and at typical (``signoff sim signoff/gaurix.toml cal --corner typ``) gave the start-up at 2.52 to 2.54 us against the first window at 3.74 to 3.75 us, done at 7.20 to 7.21 us, and a least reach of 8.0 MHz (fast_cold, 868.3 MHz at code 12).

Power-down
----------

pd (vdd_dig level, high to sleep) reaches the bandgap and the regulator through a latch of their own each, an sg13_lv inverter on vdd_dig and an sg13_hv cross-coupled pair on vdd with no static current, as the regulator's fast_start shift is built. In sleep the bandgap's mirror, bias and start-up gates are pulled to vdd, its follower gate, cascode bias and collector-cascode gate to vss, and the cascode-gate diode's rhigh and the start-up's sink each have a foot switch. The regulator's bias gate is pulled to vdd, the pass-gate hold is set as at power-up, so the pass gate sits at vdd, and a 1u/0.45u sg13_hv switch discharges the rail (about 2.8 kohm at slow_hot, the 105 pF rail at 1% in 1.25 us alone and 0.8 us at typ with the macro's load). Each converter's first stage and keepers sit behind a 20u header on vdd_dig, with their bodies on the header's node. pd pulls the self-biased gates to vss through sg13_hv clamps and the first-stage outputs through sg13_lv clamps, and the second stage drives div_clk low. The sleep bench raises pd from the awake macro without a tank kick and lowers it again after 5 us. The currents are read over 1 us that ends 20 ns before pd falls, and the stress of every sg13_lv device is scanned over the whole run.

Operating point lost with both gated blocks
   With both blocks gated, the model's .ac deck fell through gmin and source stepping into a transient operating point that ran for more than 10 CPU minutes, while each block alone converged. The start-up sink, the hold's pull-down and the foot switch were gated from the latch's awake node, which only a weak long PMOS pulls up. While the solver searched, the pmos sleep switches held the mirrors at vdd and the start-up paths off, and the search stayed in the zero-current state. Those switches are now gated from the pd inverter's output, which pd alone sets, and the pmos switches are driven through an sg13_hv inverter from the latch. An operating-point deck of the macro then took 402 iterations against 372 before power-down, and model_ac 26.8 s at typ.

Foot switch width
   With a 4u foot switch under the cascode-gate diode, the typ start-up bench on its 1 ms ramp at the 9.1u load stopped at 0.52 ms with "timestep too small". At 2u it runs, with a rail peak of 1.1983 V. A 2u rail pull-down drained the rail faster (1% in 0.61 us) but stopped the same run, so the pull-down is 1u.

Converter gates below vss
   With sg13_lv clamps on the self-biased gates, the falling divider coupled the gates below vss while pd held 1.32 V on the clamps, and the sleep bench read 1.407 V across a gate at fast_cold. The gate clamps are sg13_hv devices, and the first stage's bodies sit on the header's node.

Stress across the pd edges
   The first sleep bench scanned device stress from 50 ns after pd rose and read 1.320 V at fast_cold. Scanning the whole run, from before pd rises to 200 ns after it falls, read 1.390 V at fast_cold, where the header's node went to -0.07 V when pd fell. A clamp from that node to vss, held on by pd, brought it to 1.362 V, and 54 fF on the node to 1.3587 V. The largest pair is then the converters' output stage (div_clk and dummy_clk to vss), which overshoots the 1.32 V vdd_dig when it switches, awake and after pd falls, because the divider runs free without a kick. Every sleep state reads below 1.32 V. sleep_lv stays unmet in signoff/pending with these three attempts, and the fast_start inverter in the regulator, which reached 1.3406 V on its edge at fast_cold in an earlier run, is part of the same scan since the bench raises fast_start with pd.

Sleep bench numerics
   At fast_cold the operating point of the sleep bench first needed .nodeset hints with KLU, which the mend of the gating above made unneeded. With KLU the run then stopped on "timestep too small" at an HBT of the bandgap after pd fell, 22 to 190 ns into the wake, at slow_cold and fast_cold, and in the sign-off run at commit 6395ef9 the planted follower fault stopped the same way at slow_cold, so its row gave no figure there and the fault did not count as caught. A 5 ns maximum step with KLU mended the unpatched deck but not the fault's, and the trapezoidal method the reverse. The default solver with gear and a 20 ns maximum step ran both, at every corner, in about 60 s a run.

Sleep current
   The sleep bench read 0.004 to 0.023 uA at the four corners and 0.41 uA at ff, 3.6 V and 125 C, most of it from vdd_dig (``signoff sim`` of the sleep bench at each corner). The planted fault tests/faults/bandgap_follower_awake.patch drops the follower gate's sleep switch, so the gate keeps its charge on the 2 pF compensation capacitor and vbg and every bias current stay up. It read 77 to 128 uA.

Logic leakage
   The kit has no Liberty file at ff and 125 C, so the leakage of the routed logic is simulated. scripts/sleep_states.tcl runs the routed netlist of ``make flow`` in Icarus with the kit's cell models into sleep, with code 5 kept, and writes each cell's input levels and each flop's stored bit, grouped by cell and state, to scripts/sleep_states.txt (167 groups). The leakage bench (scripts/leakage.tcl) simulates one instance of each group from the kit's cell netlists, loads the flops through one clock pulse, then holds the sleep levels, and weights each group's supply current over 5 to 10 us by its count. With abstol at 1e-16 the run stopped on "timestep too small" where the inputs settle at 3 ns, and 1e-14 with a 200 ns maximum step runs in 11 to 17 s. The bench fails when the two halves of that span differ by more than 2%. It read 0.125 uA at typ, 0.613 uA at slow_hot (the flow's power report gives 0.62 uA there), 0.007 uA at slow_cold, 0.245 uA at fast_cold and 22.3 uA at ff, 3.6 V, 1.32 V and 125 C, where the flops give 5.2 uA, seven sg13g2_buf_8 3.2 uA and the sg13g2_buf_1 cells 1.8 uA. That figure is four times the macro's own sleep limit. Smaller cells or a supply switch for all but the flops that hold the code would lower it, and neither was tried. scripts/sleep_states.txt must be written again after every change to the routed logic.

Wake
   The cal bench adds the wake. Two runs of the bandgap and regulator at full and light load start awake from their operating point, raise pd a quarter reference period after an edge, hold it for 4 us with fast_start high and lower it again, with fast_start falling at the 67th reference edge after pd falls, as the logic drives it. The bench fails where the rail or vbg is not below 20 mV before the wake. The rail's settling time after pd falls plus the oscillator's build-up from the core run is the transistor start-up of the wake. The model then runs with the logic twice. In the cold wake, rst_n and pd are held from time zero and released together, and div_clk starts at the start-up time. In the warm wake, the logic calibrates from the supply ramp, sleeps from 0.5 us after done for 52 reference cycles with div_clk stopped, and wakes. The bench checks that done fell with pd, that the code was kept and that fast_start fell within half a period of the rail runs' edge. At the four corners the cold wake's done came 7.26 us after pd fell, the warm wake's 3.80 us, the rail lay within 0.62 mV and vbg within 0.0001 mV of their awake levels from then on, and the rail's peak after the wake was at most 1.206 V (slow_hot). The wake adds about 50 s of CPU time a corner to the cal bench.

Warm wake of the whole macro
   ``make warm`` runs tb/warm.spice through ``signoff sim tb/warm.toml warm --corner typ``: two whole macros in one deck, one awake and one raised into sleep at 300 ns and woken at 1.3 us with fast_start as the logic drives it and a second tank kick 0.8 us after the wake, to 200 ns past the warm wake's ready time (5.35 us at a 9 ps step). scripts/post_warm.tcl prints the frequency of both in 100 ns slices after the kick and their difference over the 200 ns after ready. The first run was stopped by its 90 minute limit after 49 CPU minutes, at a lowered priority beside a sign-off run, and a second run with a 200 minute limit was cut off with the machine it ran on. The third, at commit d8bf0ad with a 300 minute limit, ran 594 k time points, every one at the 9 ps step, in about 95 CPU minutes and 2 h 52 min of wall time, much of it at nice 19 beside sign-off runs. Over the 200 ns after the ready time the woken macro ran at 880.896 MHz against 880.895 MHz for the awake one, 0.98 kHz higher, with its rail at 1.1967 V against 1.1972 V and 88 div_clk edges. In the 100 ns slices it lay 417 kHz high from 0.9 us after pd fell, within 0.6 kHz from 1.9 to 2.5 us, 10.3 kHz high at 2.65 to 2.75 us, just after fast_start fell at 2.57 us, and then 1.9 kHz high at 2.9 us and 0.9 kHz at 3.9 us.

   The logic's synchronisers now release the sequencer on the third reference edge after reset or pd falls, so fast_start falls at edge 3 + settle - 32 and the first window opens at edge 3 + settle, one edge later than before. done rises 38 ns later, 7.25 us after the supply reaches 3.0 V at typ.

Own rule checks
---------------

Beside the kit's deck, which stays the sign-off, two of the kit's rules are measured by the project's own script, layout/own_rules.py (KLayout's Python module under ``$PYTHON_EXE``). ``make rules`` runs it through layout/check_rules.tcl on ``GDS`` (build/layout/vco_core.gds unless named), prints ``lu_b_violations = N`` and ``wide_space_violations = N`` with one line a violation giving its box in um, and writes the markers to build/rules/NAME.lyrdb for KLayout's marker browser. It exits with 1 when a count is above zero and with 2 when the check cannot run (missing GDS, unreadable stream, more than one top cell, script failure, or a report that lacks a rule's section). The top cell is flattened, so shapes in subcells count.

LU.b requires every part of an N+ area outside a well to lie within 20 um of a substrate tie. N+ is Activ (1/0) outside pSD (14/0), nSD:block (7/21), NWell (31/0) and PWell:block (46/21). A tie is Activ under pSD outside NWell and PWell:block. Resistor and MIM markers are not subtracted, because the kit's resistors are poly on field oxide and the MIM lies between Metal5 and TopMetal1, so neither covers Activ. The ties are grown by a 256-sided disc whose vertices are rounded toward the centre, so the reach is Euclidean and never overstated (it is short by 2 nm at most). Each separate piece of N+ left outside the reach is one violation.

The wide-line spacing rules are checked on the drawing layers only, as in the kit's deck.

.. list-table::
   :header-rows: 1

   * - Layers
     - Space at least
     - Line wider than
     - Parallel run above
   * - Metal1 (8/0)
     - 0.22 um
     - 0.3 um
     - 1 um
   * - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.24 um
     - 0.39 um
     - 1 um
   * - Metal1 to Metal5
     - 0.6 um
     - 10 um
     - 10 um
   * - TopMetal2 (134/0)
     - 5 um
     - 5 um
     - 50 um

The wide part of a layer is found by shrinking and regrowing it by half the width, which keeps only what is strictly wider. Every gap below the space that faces a neighbour over more than the run is taken from a plain space check in the projection metric, and it counts when its side along the wide part is longer than the run. TopMetal2 under the inductor marker (27/0) is not taken as a wide line, as in the kit's deck.

Wide line beside a wide line
   A two-layer separation check of a metal layer against its own wide part, with shielding on, reports nothing between two wide lines. The kit's deck is built that way, and its M1.e found no error on two 0.5 um Metal1 lines 0.20 um apart over 5 um (rules_m1_wide_pair), in deep and in flat mode. The same miss was seen on Metal3 at 0.22 um, on two 10.5 um Metal2 lines at 0.5 um and on two 6 um TopMetal2 lines at 4 um. The own check starts from a single-layer space check instead.

Partial reach
   The kit's LU.b flags only an N+ shape that lies wholly beyond the reach. An N+ strip running from 9 to 39 um away from a tie (rules_lu_strip) passes the kit's deck and fails the own check, which flags the 19 um beyond the reach.

Start-up time
   ``klayout -b -r`` takes about 2 s to start on this machine, against 0.2 s for the Python module, so the check is a Python script and the test file stays near 8 s.

Edge filter overload
   ``Edges.with_length(min, None)`` in KLayout's Python module selects edges of exactly ``min`` in length, because the two-argument form is another overload. The inverse flag is passed as a third argument.

Magic's n diffusion
   Magic writes ndiff as Activ without nSD, so N+ is taken as Activ without pSD rather than Activ under nSD.

The cases in tests/cases/ were drawn by tests/layout_rules.test and run through the kit's deck (run_drc.py with the latchup, metal1, metaln and topmetal2 tables, one thread, density off). ``make layout`` runs the check on the drawn core, which gives no LU.b and no wide-spacing violation.

.. list-table::
   :header-rows: 1

   * - Case
     - Own count
     - Kit's deck
   * - rules_lu_near (Magic, tie in a subcell)
     - 0
     - 0
   * - rules_lu_far (Magic)
     - 2
     - 2 LU.b
   * - rules_lu_diagonal
     - 1
     - 1 LU.b
   * - rules_lu_strip
     - 1
     - 0
   * - rules_lu_wells
     - 1
     - 1 LU.b
   * - rules_lu_ring
     - 1
     - 1 LU.b
   * - rules_m1_break
     - 2
     - 2 M1.e
   * - rules_m1_wide_pair
     - 1
     - 0
   * - rules_m1_keep
     - 0
     - 0
   * - rules_m3_break
     - 2
     - 2 M3.e
   * - rules_m3_keep
     - 0
     - 0
   * - rules_wide10_break
     - 3
     - M1.f, M2.f and M5.f, 1 each
   * - rules_wide10_keep
     - 0
     - 0
   * - rules_tm2_break
     - 1
     - 1 TM2.bR
   * - rules_tm2_keep
     - 0
     - 0

Crossings
---------

Before the corners count as closed, each block's shortest benches run once at the crossings that the specification's ranges allow, beyond the four sign-off corners. The fifth, cross_sleep_hot, gives the largest leakage in sleep. tb/crossings.toml includes signoff/gaurix.toml and adds the crossings as corners, so CI, which runs the configurations in signoff/, never sees them. ``make crossings`` runs each bench at each crossing through ``signoff sim tb/crossings.toml BENCH --corner NAME --samples 0 -j 2`` and prints signoff's verdict on every row of that bench. The benches and their blocks are listed at the top of scripts/crossings.tcl, and ``make crossings BENCHES="..."`` runs others.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
     - vdig
   * - cross_slow_cold
     - ss
     - 3.0 V
     - -40 C
     - typical
     - 1.08 V
   * - cross_fast_hot
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - 1.32 V
   * - cross_ss_bcs
     - ss
     - 3.3 V
     - 27 C
     - bcs
     - 1.08 V
   * - cross_ff_wcs
     - ff
     - 3.3 V
     - 27 C
     - wcs
     - 1.32 V
   * - cross_sleep_hot
     - ff
     - 3.6 V
     - 125 C
     - bcs
     - 1.32 V

The bandgap and regulator benches were run with ``make crossings`` on the cascoded bandgap, and the oscillator blocks' benches with ``make crossings BENCHES="alone core"`` on the drawn core with merged fingers (15.2 min of wall time). The core-alone bench stands for vco_core, and the whole-macro core bench for lo_buffer, div2 and cml2cmos, whose job is a divided clock at half the tank frequency. Every binding row is met at every crossing. The core bench also prints core_typical, a row that holds at typical alone. At cross_ff_wcs code 8 runs at 845.7 MHz, below that row's 850 MHz, which is no fault at a corner where calibration picks another code, so it was not mended. regnoise is not in the list.

``make crossings BENCHES=sleep`` ran the sleep bench at the five crossings on the circuits of commit bcd1ef6 (17.8 min of wall time, beside a sign-off run). sleep_current read 0.0017 uA at cross_slow_cold, 0.0025 uA at cross_ss_bcs, 0.016 uA at cross_ff_wcs, 0.40 uA at cross_fast_hot and 0.41 uA at cross_sleep_hot, against 5 uA. sleep_lv was met at cross_slow_cold and cross_ss_bcs and missed at the three crossings with vdd_dig at 1.32 V (1.3453 V at cross_fast_hot, 1.3545 V at cross_ff_wcs, 1.3452 V at cross_sleep_hot), for the reason given under Power-down.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Block
     - Figure
     - Result
     - Run
   * - cross_slow_cold
     - bandgap
     - bgstab.pm_deg (bandgap_stability)
     - 80.3 deg, met
     - ``signoff sim tb/crossings.toml bgstab --corner cross_slow_cold``
   * - cross_slow_cold
     - bandgap, regulator
     - startup.vrail_v (startup), startup.vrail_peak_v (startup_peak)
     - 1.194 V, 1.195 V, met
     - ``signoff sim tb/crossings.toml startup --corner cross_slow_cold``
   * - cross_slow_cold
     - bandgap, regulator
     - rail.vrail_v (rail)
     - 1.195 V, met
     - ``signoff sim tb/crossings.toml rail --corner cross_slow_cold``
   * - cross_slow_cold
     - bandgap, regulator
     - line.rail_line_mv_v (rail_line), line.bias_line_pct_v (bias_line)
     - 0.025 mV/V, 0.018%/V, met
     - ``signoff sim tb/crossings.toml line --corner cross_slow_cold``
   * - cross_slow_cold
     - regulator
     - regstab.pm_deg (regulator_stability)
     - 72.9 deg, met
     - ``signoff sim tb/crossings.toml regstab --corner cross_slow_cold``
   * - cross_fast_hot
     - bandgap
     - bgstab.pm_deg (bandgap_stability)
     - 80.5 deg, met
     - ``signoff sim tb/crossings.toml bgstab --corner cross_fast_hot``
   * - cross_fast_hot
     - bandgap, regulator
     - startup.vrail_v (startup), startup.vrail_peak_v (startup_peak)
     - 1.192 V, 1.194 V, met
     - ``signoff sim tb/crossings.toml startup --corner cross_fast_hot``
   * - cross_fast_hot
     - bandgap, regulator
     - rail.vrail_v (rail)
     - 1.192 V, met
     - ``signoff sim tb/crossings.toml rail --corner cross_fast_hot``
   * - cross_fast_hot
     - bandgap, regulator
     - line.rail_line_mv_v (rail_line), line.bias_line_pct_v (bias_line)
     - 0.089 mV/V, 0.019%/V, met
     - ``signoff sim tb/crossings.toml line --corner cross_fast_hot``
   * - cross_fast_hot
     - regulator
     - regstab.pm_deg (regulator_stability)
     - 68.8 deg, met
     - ``signoff sim tb/crossings.toml regstab --corner cross_fast_hot``
   * - cross_ss_bcs
     - bandgap
     - bgstab.pm_deg (bandgap_stability)
     - 80.8 deg, met
     - ``signoff sim tb/crossings.toml bgstab --corner cross_ss_bcs``
   * - cross_ss_bcs
     - bandgap, regulator
     - startup.vrail_v (startup), startup.vrail_peak_v (startup_peak)
     - 1.193 V, 1.194 V, met
     - ``signoff sim tb/crossings.toml startup --corner cross_ss_bcs``
   * - cross_ss_bcs
     - bandgap, regulator
     - rail.vrail_v (rail)
     - 1.193 V, met
     - ``signoff sim tb/crossings.toml rail --corner cross_ss_bcs``
   * - cross_ss_bcs
     - bandgap, regulator
     - line.rail_line_mv_v (rail_line), line.bias_line_pct_v (bias_line)
     - 0.047 mV/V, 0.018%/V, met
     - ``signoff sim tb/crossings.toml line --corner cross_ss_bcs``
   * - cross_ss_bcs
     - regulator
     - regstab.pm_deg (regulator_stability)
     - 71.6 deg, met
     - ``signoff sim tb/crossings.toml regstab --corner cross_ss_bcs``
   * - cross_ff_wcs
     - bandgap
     - bgstab.pm_deg (bandgap_stability)
     - 78.4 deg, met
     - ``signoff sim tb/crossings.toml bgstab --corner cross_ff_wcs``
   * - cross_ff_wcs
     - bandgap, regulator
     - startup.vrail_v (startup), startup.vrail_peak_v (startup_peak)
     - 1.204 V, 1.205 V, met
     - ``signoff sim tb/crossings.toml startup --corner cross_ff_wcs``
   * - cross_ff_wcs
     - bandgap, regulator
     - rail.vrail_v (rail)
     - 1.203 V, met
     - ``signoff sim tb/crossings.toml rail --corner cross_ff_wcs``
   * - cross_ff_wcs
     - bandgap, regulator
     - line.rail_line_mv_v (rail_line), line.bias_line_pct_v (bias_line)
     - 0.031 mV/V, 0.016%/V, met
     - ``signoff sim tb/crossings.toml line --corner cross_ff_wcs``
   * - cross_ff_wcs
     - regulator
     - regstab.pm_deg (regulator_stability)
     - 71.1 deg, met
     - ``signoff sim tb/crossings.toml regstab --corner cross_ff_wcs``
   * - cross_slow_cold
     - vco_core
     - alone.vlv_max_v (core_swing), code 0 at 0.2 V and code 15 at 1.0 V, amplitude
     - 1.248 V, met, 1010.9 and 806.7 MHz, 0.405 to 0.480 V
     - ``signoff sim tb/crossings_core.toml alone --corner cross_slow_cold``
   * - cross_slow_cold
     - lo_buffer, div2, cml2cmos
     - core.div_ratio_error_pct (divider), code 8 frequency, supply current
     - 0.0012%, met (f 886.6 MHz, 5.85 mA)
     - ``signoff sim tb/crossings.toml core --corner cross_slow_cold``
   * - cross_fast_hot
     - vco_core
     - alone.vlv_max_v (core_swing), code 0 at 0.2 V and code 15 at 1.0 V, amplitude
     - 1.248 V, met, 1039.7 and 834.4 MHz, 0.409 to 0.445 V
     - ``signoff sim tb/crossings_core.toml alone --corner cross_fast_hot``
   * - cross_fast_hot
     - lo_buffer, div2, cml2cmos
     - core.div_ratio_error_pct (divider), code 8 frequency, supply current
     - 0.0001%, met (f 910.5 MHz, 6.87 mA)
     - ``signoff sim tb/crossings.toml core --corner cross_fast_hot``
   * - cross_ss_bcs
     - vco_core
     - alone.vlv_max_v (core_swing), code 0 at 0.2 V and code 15 at 1.0 V, amplitude
     - 1.248 V, met, 1048.8 and 843.1 MHz, 0.444 to 0.517 V
     - ``signoff sim tb/crossings_core.toml alone --corner cross_ss_bcs``
   * - cross_ss_bcs
     - lo_buffer, div2, cml2cmos
     - core.div_ratio_error_pct (divider), code 8 frequency, supply current
     - 0.0013%, met (f 922.3 MHz, 6.44 mA)
     - ``signoff sim tb/crossings.toml core --corner cross_ss_bcs``
   * - cross_ff_wcs
     - vco_core
     - alone.vlv_max_v (core_swing), code 0 at 0.2 V and code 15 at 1.0 V, amplitude
     - 1.248 V, met, 968.6 and 768.4 MHz, 0.341 to 0.389 V
     - ``signoff sim tb/crossings_core.toml alone --corner cross_ff_wcs``
   * - cross_ff_wcs
     - lo_buffer, div2, cml2cmos
     - core.div_ratio_error_pct (divider), code 8 frequency, supply current
     - 0.0005%, met (f 845.7 MHz, 5.82 mA)
     - ``signoff sim tb/crossings.toml core --corner cross_ff_wcs``

Each result is the worst value that signoff reports for the row at that crossing, over both ramps and both start-up loads, both bypass states, and 1 and 8 mA. The run took 1.2 min of wall time.

