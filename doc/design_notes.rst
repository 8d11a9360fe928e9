Design notes
============

Each note gives a failure met while the first cut was designed, its cause and its fix. Figures name the run that gave them. Block runs were made on scratch benches with ideal bench stand-ins for the neighbouring blocks, and whole-macro runs through ``signoff sim`` on the benches in tb/.

Run time
--------

One core run (whole macro at typical, code 8, 300 ns at a 9 ps maximum step, 33 k time points) takes 2.0 min of CPU time on one thread (``signoff sim signoff/gaurix.toml core --corner typ``, the first whole-macro run, and 118 s in the sign-off run). The VCO core, coil and buffer alone take 22 to 37 s for the same 300 ns. A count run takes about 10.4 min, because every div_clk edge passes through the d_cosim bridges and breaks the time step (130 k points in 1.3 us). An edges run takes 7.9 min for its three macros and a push run 4.8 min for two. The sign-off run of the first cut used 132 CPU minutes in all and 18.3 min of wall time on 8 cores, so two cores need about 66 min, inside the 100 min budget.

Benches
-------

Tank kick
   A differential .ic of 50 mV on the tank forces 43 mA of DC current through the coil's 1.15 ohm of series loss during the operating point. Released at time zero, that current threw the tank to a 1.34 V peak on a varactor gate within 0.3 ns, and lv_swing read the artefact. The kick is now a bench current pulse of 2 mA for 150 ps between the tank nodes (0.3 pC, about 50 mV on the 6 pF tank), so every oscillator bench starts from the true operating point.

Two runs in one deck
   The drift bench runs -40 and 125 C one after the other in one ngspice session. Without a reset between them, the second run at fast_cold read 1560 MHz, while a fresh run at the same temperature reads 909 MHz. The deck now resets the circuit before the second run.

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

The core-alone bench (``signoff sim signoff/vco_core.toml alone --corner typ``) on the extracted netlist and on the schematic (``--schematic``) gave:

.. list-table::
   :header-rows: 1

   * - Code, tuning
     - Extracted f
     - Schematic f
     - Extracted amplitude
     - Schematic amplitude
     - Largest sg13_lv terminal-pair voltage
   * - 0, 0.2 V
     - 977.0 MHz
     - 1008.7 MHz
     - 0.432 V
     - 0.453 V
     - 1.248 V
   * - 0, 1.0 V
     - 943.3 MHz
     - 967.7 MHz
     - 0.411 V
     - 0.425 V
     - 1.248 V
   * - 15, 0.2 V
     - 811.3 MHz
     - 821.3 MHz
     - 0.395 V
     - 0.397 V
     - 1.248 V
   * - 15, 1.0 V
     - 791.1 MHz
     - 797.9 MHz
     - 0.387 V
     - 0.388 V
     - 1.248 V

Amplitude is the single-ended tank amplitude. The extracted core runs 0.9 to 3.1% lower in frequency than the schematic, most at code 0, and its tuning range at code 0 falls from 41 to 34 MHz. Each tank node carries 179 fF of wiring, 129 fF of it to vss, and the bank's off-state plates gain 143 fF across their switches (76 fF on bit 3). Together these add roughly 0.3 pF to the 5 pF differential tank at code 0, which accounts for the 3.1% shift. At code 15 the same wiring is a smaller share of a larger tank. The largest sg13_lv terminal-pair voltage is the rail itself, from the drain of xfol to its body, in every run, so core_swing reads 1.248 V on both netlists. The four runs take 7.3 min on two cores.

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

LO buffer
---------

Input drive
   Direct 0.5 pF coupling put 1.36 V from gate to substrate on the buffer's input at fast_cold. A 0.3 pF and 0.25 pF capacitive divider brings it to 1.20 V and loads each tank node with only 0.15 pF.

Divider and converter
---------------------

Metastable start
   From a symmetric operating point the divider's latches stayed balanced. One master load is 1% longer, so a run starts latched, as noise does in silicon.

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

The cases in tests/cases/ were drawn by tests/layout_rules.test and run through the kit's deck (run_drc.py with the latchup, metal1, metaln and topmetal2 tables, one thread, density off). The VCO core is not drawn yet, so ``make rules`` has not been run on it.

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
