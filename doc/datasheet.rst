Gaurix LC VCO macro
===================

Gaurix is an LC voltage-controlled oscillator hard macro on IHP SG13G2 for the 868 and 915 MHz receiver of an automotive tyre-pressure and keyless-entry chip. A Brokaw bandgap and a series regulator inside the macro make a 1.2 V rail from the 3.0 to 3.6 V supply, and the VCO core, the LO buffer and the divider run from that rail, so a supply step reaches the tank only through the regulator's line rejection. At power-up the calibration logic counts the divided output against the 26 MHz reference over 16 reference cycles and binary-searches a 4-bit capacitor bank at 0.6 V tuning. After calibration the PLL drives only the varactors over 0.2 to 1.0 V.

The macro has two modes. In direct mode the LO buffer drives the mixer of the 868 and 915 MHz receiver at the VCO frequency. In quadrature mode, for an image-reject receiver in the 433.92 MHz band, the two latches of the divide-by-two drive I and Q at half the VCO frequency through two identical iq_buffers, with the VCO at 867.84 MHz. Calibration runs the same way in both modes, and the count of 867.84 MHz equals that of 868.3 MHz.

.. list-table::
   :header-rows: 1

   * - Mode
     - quad_en
     - LO outputs
     - LO frequency
     - VCO
     - Calibration target
     - Supply current, typ
   * - direct, 868 MHz
     - low
     - lo_p, lo_n
     - 868.3 MHz
     - 868.3 MHz
     - 267
     - 6.32 mA
   * - direct, 915 MHz
     - low
     - lo_p, lo_n
     - 915 MHz
     - 915 MHz
     - 282
     - 6.32 mA
   * - quadrature, 433.92 MHz
     - high
     - lo_i_p, lo_i_n, lo_q_p, lo_q_n (lo_p, lo_n keep running)
     - 433.92 MHz
     - 867.84 MHz
     - 267
     - 8.31 mA

The supply currents are drawn from vdd with the macro oscillating at code 8 and 0.6 V tuning at typical (core and quad benches of the sign-off run named in the tables below). vdd_dig, which feeds the logic, the converter and its dummy, is not included.

The VCO core is an NMOS cross-coupled pair with a code-scaled PMOS tail into the coil's centre tap, AC-coupled inversion-mode varactors with a replica-biased source node, and a binary cap_cmim bank whose switch gates sit at a bias-derived 0.95 V level and whose off-state plates are held at half the code level. The 5 nH centre-tapped coil is not part of the macro and is modelled with a Q of 25 at 915 MHz.

.. code-block:: text

    vdd ──► bandgap ──vbg──► regulator (filter, bypass while fast_start) ──vreg 1.2 V──┐
               │ bias                                                                  │
               └──────────► vco_core ◄── vtune, code[3:0]        coil ═ tank_p, ct, tank_n
                               │
                           lo_buffer ──► lo_p, lo_n (direct mixer)
                               │
                             div2 ── slave (I) ──┬──► cml2cmos (vdd_dig) ──► div_clk ──► gaurix_cal ──► code, done, range_error
                               │                 └──► iq_buffer ──► lo_i_p, lo_i_n (mixer I)
                               └──── master (Q) ─┬──► equal dummy of the converter
                                                 └──► iq_buffer ──► lo_q_p, lo_q_n (mixer Q)
    quad_en (vdd_dig) ──► level shift on the rail ──► both iq_buffer tails

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - bandgap and regulator supply, source of the rail
   * - vdd_dig
     - supply
     - 1.08 to 1.32 V
     - supply of gaurix_cal and the cml2cmos output stage
   * - vss
     - ground
     - 0 V
     - common ground
   * - vtune
     - analog in
     - 0.2 to 1.0 V
     - varactor control from the PLL loop filter
   * - clk_ref
     - digital in
     - vdd_dig
     - 26 MHz reference
   * - rst_n
     - digital in
     - vdd_dig
     - asynchronous reset, released once vdd has reached 3.0 V
   * - target[8:0]
     - digital in
     - vdd_dig
     - wanted count over 16 reference cycles, 282 for 915 MHz and 267 for 868.3 MHz
   * - settle[7:0]
     - digital in
     - vdd_dig
     - reference cycles from reset release to the first window, 96 in use
   * - lo_p, lo_n
     - analog out
     - CML on the rail
     - LO to the mixer
   * - quad_en
     - digital in
     - vdd_dig
     - high: I and Q at half the VCO frequency; low: both iq_buffer tails off
   * - pd
     - digital in
     - vdd_dig
     - high: sleep. The bandgap, regulator and converters are off, the rail is discharged, div_clk is held low and the logic keeps its code with its reference clock gated
   * - lo_i_p, lo_i_n
     - analog out
     - CML on the rail
     - in-phase LO from the divider's slave latch, for one mixer of an image-reject receiver
   * - lo_q_p, lo_q_n
     - analog out
     - CML on the rail
     - quadrature LO from the master latch, leading lo_i by 90 degrees
   * - div_clk
     - digital out
     - vdd_dig
     - VCO frequency divided by 2
   * - code[3:0]
     - digital out
     - vdd_dig
     - chosen band, higher codes lower the frequency
   * - done
     - digital out
     - vdd_dig
     - calibration finished, counter clock gated off
   * - range_error
     - digital out
     - vdd_dig
     - target outside every band, end code kept
   * - tank_p, tank_n, ct
     - analog
     - rail
     - coil terminals and centre tap

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd_dig
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - vtune
     - 0.2
     - 0.6
     - 1.0
     - V
   * - clk_ref
     -
     - 26
     -
     - MHz
   * - vdd rise time from 0 V
     - 1
     -
     -
     - us

A faster rise is not supported: on a 10 ns rise the rail follows vdd above 1.32 V before the regulator holds it.

The four verification corners are typ (tt, 3.3 V, 27 C), slow_hot (ss, 3.0 V, 125 C, resistors, capacitors and HBTs wcs), slow_cold (the same at -40 C) and fast_cold (ff, 3.6 V, -40 C, bcs), with vdd_dig at 1.20, 1.08, 1.08 and 1.32 V.

Calibration
-----------

Reset is released when the supply reaches 3.0 V. fast_start then closes the regulator filter's bypass until 32 reference cycles before the first window, so the rail settles within the calibration deadline while its 2 us filter sets the noise afterwards. Code 8 is measured first, and each of the first four windows decides one bit, which is kept where the count is above the target (more capacitance lowers the frequency). A fifth window measures the neighbouring code, one higher where the fourth count was above the target and one lower where it was below. The code of the pair whose count lies nearer the target is kept, a tie keeps the lower code, and range_error is set only at code 0 or 15 with the count on the wrong side. Five windows of 16 cycles with 2-cycle gaps follow 96 cycles of settling, so done rises about 7.2 us after the supply reaches 3.0 V. After done the counter clock is gated off by the library's clock-gating cell. A bank bit switched on reaches its capacitance within about 100 ns, because its bottom plates are pulled to ground with the switch, and the count error this leaves in the next window is given in the table below.

.. image:: plot_timeline.png

.. include:: datasheet_tables.rst

Power-down
----------

pd high puts the macro to sleep. The bandgap, its start-up and the regulator turn off, the pass device's gate is held at vdd and the rail is discharged, so every block on the rail is off. Both converters sit behind a header on vdd_dig with their inputs clamped to vss, and div_clk is held low. The calibration logic stops counting, clears its window state, keeps its code, holds fast_start high and gates clk_ref at the root of its clock tree, so the reference may run or stop during the sleep. A pd pulse of any length gives a whole sleep and wake.

.. list-table:: Power modes at typ (core, quad, sleep, leakage and cal benches, ``signoff sim signoff/gaurix.toml BENCH --corner typ`` at commit 6395ef9 with the vdd_dig probes of the next commit)
   :header-rows: 1

   * - Mode
     - pd
     - quad_en
     - vdd current
     - vdd_dig current of the macro
     - Logic on vdd_dig
   * - direct
     - low
     - low
     - 6.32 mA
     - 0.147 mA
     - running, not simulated
   * - quadrature
     - low
     - high
     - 8.28 mA
     - 0.147 mA
     - running, not simulated
   * - sleep
     - high
     - either
     - 0.0028 uA
     - 0.0012 uA
     - 0.125 uA of leakage

The vdd_dig current of the macro is that of the converter and its dummy, with the logic's clock load of the bench taken out. At ff, 3.6 V, vdd_dig 1.32 V and 125 C the macro's sleep current is 0.41 uA (0.04 uA from vdd and 0.37 uA from vdd_dig), against the 5 uA limit, and the logic leaks 22.3 uA beside it, mostly in its flops and output buffers. The logic's leakage comes from the kit's cell netlists in their sleep states weighted by the routed cell counts, because the kit has no Liberty file at ff and 125 C.

.. list-table:: Wake, worst of the four corners (cal bench)
   :header-rows: 1

   * - Wake
     - rst_n across the sleep
     - After pd falls
     - Ready
     - Limit
   * - cold
     - held low, released with pd
     - full calibration
     - done after 7.26 us
     - 10 us
   * - warm
     - high
     - the code kept where done was high when pd rose, fast_start falls after 67 reference edges
     - done after 3.80 us, rail within 0.62 mV and vbg within 0.0001 mV of their awake levels
     - 5 us, 2 mV and 1 mV

A warm wake serves every poll in which temperature and supply have not moved. Where pd rose inside the search, the wake runs the whole search as a cold wake does. The rail's peak after pd falls is at most 1.206 V (slow_hot). On transistors, the whole macro woken at typ ran 0.98 kHz above an awake macro in the same deck over the 200 ns after the ready time, its rail 0.5 mV lower (``make warm`` at commit d8bf0ad). The plot shows a warm wake at typ: the rail and vbg of the transistor run at full load, and the code, fast_start and done of the model with the logic, each from pd falling.

.. image:: plot_wake.png

As an example, a keyless-entry receiver that listens for 2 ms in direct mode every 100 ms, with a warm wake before each listen, draws 6.32 mA for 2.004 ms and sleeps for the rest. Its average current from vdd is 127 uA at typ, of which the sleep adds 0.003 uA and the wake 0.24 uA, so the listening time sets it. The macro's own sleep current matters only at polling periods of minutes, and at ff and 125 C the logic's leakage then dominates.

Notes on the figures
--------------------

The phase noise figure is a Leeson estimate built from .noise of the tank at its operating point and the large-signal amplitude, frequency and tail current of a transient. ngspice has no periodic noise analysis and its devices are silent in transient, so no phase noise is simulated directly. The frequency at code 8, the model's agreement and the drift are read from 120 to 200 ns of 200 ns runs, after the varactor bias has settled (a time constant of about 20 ns at typ and 27 ns at slow_cold), and the figures at codes 0 and 15, pushing and phase noise from 80 to 160 ns. The tuning gain and the vtune range that calibration leaves to the PLL are in the section "Tuning gain" above.

Image rejection is computed from the fundamentals of the differential I and Q outputs at the mixer loads over whole cycles of the settled span, from their gain ratio g and phase error p, as 10 log10((1 + 2g cos p + g^2) / (1 - 2g cos p + g^2)). The quadrature rows of the whole macro run at code 8 and 0.6 V tuning (I and Q near 440 MHz) and the divider's own rows at 868 MHz in. The plot below runs the quad bench's deck at typical at the code that calibration picks for 267 counts and the model's tuning voltage for 867.84 MHz. The amplitude at the mixer has its least margin at the fast-and-hot crossings (ff, 125 C, bcs), where the quad bench read 0.340 V against the 0.3 V of quad_amplitude (``make crossings BENCHES=quad`` on the circuits of commit 6395ef9), because the input pair's source follows the latch's high level. The divider's 2u/5.2u latch loads give the swing that switches the pair fully there.

.. image:: plot_quadrature.png

.. image:: plot_bands.png

.. image:: plot_pushing.png

.. image:: plot_rail_noise.png

Layout
------

The VCO core with its bank is drawn by layout/vco_core.tcl in Magic, 154 x 367 um, with the cross-coupled pair interdigitated with dummies, the tank halves mirrored about the vertical axis, the tail legs beside the pair, a substrate ring and ties within 20 um of every N+ area, and tank_p, ct and tank_n brought out on TopMetal2 at the north edge toward the coil. It has no DRC error in the kit's deck and matches its schematic in netgen. The whole-macro benches simulate its extracted netlist (capacitance only) with the fingers of each multi-finger transistor merged into one device with its finger count (ng), as the kit's model describes a multi-finger gate. Simulated finger by finger, the kit's model gives every finger its own fringe capacitance, and the highest frequency at code 0 falls below 960 MHz at slow_hot and slow_cold. The divide-by-two is drawn by layout/div2.tcl, 82 x 65 um, with its master and slave latches mirrored about the cell axis so that the I and Q outputs carry equal wiring (37.1 fF each, within 0.05 fF), the clock pairs and loads of both latches alike, a guard ring and a tie row under the tails. It has no DRC error and matches its schematic, and every whole-macro bench and the divider's own bench simulate its extracted netlist. The bandgap, regulator, LO buffer, iq_buffers and converter are judged on their schematics with estimated wire loads, and gaurix_cal goes through the OpenROAD flow on sg13g2_stdcell as its own routed block.

.. image:: vco_core_layout.png

.. image:: div2_layout.png

Plots and tables
----------------

doc/make_plots.py draws the plots and doc/datasheet_tables.py writes doc/datasheet_tables.rst, both from the output folders of a sign-off run, and each names that run. The plots use matplotlib, which the script installs from PyPI into build/plots.
