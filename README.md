# Gaurix

Gaurix is an LC voltage-controlled oscillator hard macro on IHP SG13G2 for the receiver of an automotive tyre-pressure and keyless-entry chip. A Brokaw bandgap and a series regulator of its own make a 1.2 V rail from the 3.0 to 3.6 V supply, so supply steps reach the tank only through the regulator's line rejection. At power-up the calibration logic counts the divided output against the 26 MHz reference and sets a 4-bit capacitor bank, after which the PLL drives only the varactors over 0.2 to 1.0 V.

| Mode | quad_en | LO outputs | LO | VCO | Calibration target | Supply current, typ |
|---|---|---|---|---|---|---|
| direct, 868 MHz | low | lo_p, lo_n | 868.3 MHz | 868.3 MHz | 267 | 6.32 mA |
| direct, 915 MHz | low | lo_p, lo_n | 915 MHz | 915 MHz | 282 | 6.32 mA |
| quadrature, 433.92 MHz | high | lo_i_p, lo_i_n (I), lo_q_p, lo_q_n (Q, leading by 90 degrees) | 433.92 MHz | 867.84 MHz | 267 | 8.28 mA |
| sleep, pd high | either | none, div_clk low | | off | code kept | 0.004 uA from vdd and vdd_dig |

In quadrature mode the two latches of the divide-by-two drive the I and Q mixers of an image-reject receiver through two identical iq_buffers. The direct LO keeps running in both modes, and with quad_en low the iq_buffers draw no tail current.

With pd high the macro sleeps: the bandgap and regulator are off, the rail is discharged, the converters are gated and the calibration logic keeps its code with its reference clock gated. A cold wake (rst_n held low across the sleep) calibrates again and sets done 7.26 us after pd falls, and a warm wake (rst_n high) keeps the code and sets done 3.80 us after pd falls, with the rail within 1 mV of its awake level.

```
 vdd ──► bandgap ──vbg──► regulator (rhigh and cap_cmim filter, bypass while fast_start) ──vreg 1.2 V──┐
            │ bias currents                                                                          │
            └──────────► vco_core ◄── vtune, code[3:0]     coil (bench part, Q 25) ═ tank_p, ct, tank_n
                            │
                        lo_buffer ──► lo_p, lo_n (direct mixer)
                            │
                          div2 ── slave (I) ──┬──► cml2cmos (vdd_dig) ──► div_clk ──► gaurix_cal ──► code[3:0], done,
                            │                 │                               ▲          range_error, fast_start
                            │                 │        clk_ref 26 MHz, rst_n, target, settle
                            │                 └──► iq_buffer ──► lo_i_p, lo_i_n (mixer I)
                            └──── master (Q) ─┬──► equal dummy of the converter input
                                              └──► iq_buffer ──► lo_q_p, lo_q_n (mixer Q)
 quad_en (vdd_dig) ──► level shift on the rail ──► both iq_buffer tails
```

## Results

Figures from the sign-off run of .ci/run at commit 1c97106 (`signoff run` on signoff/gaurix.toml, signoff/vco_core.toml and signoff/div2.toml, 2026-12-26, fresh clone, empty HOME). signoff/vco_core.toml and signoff/div2.toml ended SIGNOFF PASS. signoff/gaurix.toml ended SIGNOFF OPEN: every row is met except sleep_lv, which stands in signoff/pending as unmet after three recorded attempts. The frequency at code 8, the quadrature rows, the model's agreement and the drift are read from 120 to 200 ns of 200 ns runs, after the varactor bias at code 8 has settled (doc/design_notes.rst, "Settling at code 8" and "Quadrature mode"). The band edges, device stress, pushing, phase noise and the divider ratio are read from 80 to 160 ns, the divider's mismatch samples from 40 to 100 ns, and the divider alone from 20 to 40 ns. Every whole-macro bench simulates the VCO core and the divider from their extracted layouts, and the other blocks from their schematics with estimated wire loads. Worst is the worst value over the four corners (typ, slow_hot, slow_cold, fast_cold) and over the mismatch samples where a row has them. The quadrature rows of the whole macro run at code 8 and 0.6 V tuning, where I and Q lie near 440 MHz at typ. The datasheet (doc/datasheet.rst) gives minimum, typical and maximum, the band table, the calibration and the quadrature rows at each corner from the same run, and its power modes table and plots name the runs that made them.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Frequency at code 8, 0.6 V tuning | 850 to 960 MHz | 880.9 MHz | typ | whole macro, extracted core and divider | met |
| Supply current, oscillating, quad_en low | at most 10 mA | 6.32 mA | typ | whole macro, extracted core and divider | met |
| Lowest frequency, code 15 | at most 850 MHz | 836.8 MHz | fast_cold | whole macro, extracted core and divider | met |
| Highest frequency, code 0 | at least 960 MHz | 974.4 MHz | slow_hot | whole macro, extracted core and divider | met |
| Band overlap | at least 25% | 59.6% | slow_hot | model | met |
| Model against transistors, code 8, 0.6 V | at most 0.3% | 0.102% | slow_hot | model and whole macro, extracted core and divider | met |
| Calibration done after the supply reaches 3.0 V | at most 10 us | 7.25 us | typ | model with logic, transistor start-up | met |
| Reach of the chosen band, 915 and 868.3 MHz | at least 0 MHz | 8.1 MHz | slow_cold, 868.3 MHz | model with logic | met |
| sg13_lv terminal-pair voltage in the core | at most 1.32 V | 1.231 V | fast_cold | whole macro, extracted core and divider | met |
| The same, core alone from a 1.25 V rail (core_swing) | at most 1.32 V | 1.265 V | slow_hot, code 0, 0.2 V | extracted core alone | met |
| Calibration window count error | at most 2 counts | 0.76 | fast_cold | whole macro, extracted core and divider, with the logic | met |
| Pushing, 3.0 to 3.6 V | at most 400 kHz/V | 4.49 kHz/V | slow_hot | whole macro, extracted core and divider | met |
| Rail, untrimmed, full load | 1.15 to 1.25 V | 1.192 V | fast_cold | schematic | met |
| Rail under mismatch | 1.15 to 1.25 V | 1.174 to 1.227 V | fast_cold, slow_hot | schematic, 30 samples a corner | met |
| Rail noise at 1 MHz | at most 50 nV/rtHz | 42.0 nV/rtHz | slow_hot | schematic, .noise | met |
| Bandgap loop phase margin | at least 45 deg | 78.4 deg | slow_hot | schematic | met |
| Regulator loop phase margin, 1 and 8 mA | at least 45 deg | 69.6 deg | fast_cold, 1 mA | schematic | met |
| Rail after a 1 us or 1 ms ramp | 1.15 to 1.25 V | 1.191 V | fast_cold, 1 us | schematic | met |
| Logic bench failures | 0 | 0 of 309 cases |  | logic, Verilator | met |
| Outputs unknown after reset | 0 | 0 |  | logic, Icarus | met |
| Setup slack, 520 MHz count clock | at least 0 ns | 0.077 ns | slow | routed logic, OpenROAD | met |
| Hold slack | at least 0 ns | 0.116 ns | fast | routed logic, OpenROAD | met |
| Routing violations | 0 | 0 |  | routed logic, OpenROAD | met |
| Image rejection of the divider alone, 10 mismatch samples a corner (div_quadrature) | at least 35 dB | 43.80 dB | slow_cold, sample 6 | extracted divider, LO buffer and loads with mismatch | met |
| Sleep current from vdd and vdd_dig (own row) | at most 5 uA | 0.023 uA | slow_hot | whole macro, extracted core and divider | met |
| The same at ff, 3.6 V, 125 C (own row) | at most 5 uA | 0.41 uA | fast_cold at 125 C | whole macro, extracted core and divider | met |
| Sleep current goal (stretch) | at most 1 uA | 0.023 uA | slow_hot | whole macro, extracted core and divider | met |
| sg13_lv terminal-pair voltage across both pd edges (own row) | at most 1.32 V | 1.359 V | fast_cold | whole macro, extracted core and divider | unmet, pending after three attempts |
| Cold wake, done after pd falls (own row) | at most 10 us | 7.26 us | slow_cold | model with logic, transistor start-up | met |
| Warm wake, done after pd falls (own row) | at most 5 us | 3.80 us | slow_cold | model with logic, transistor start-up | met |
| Rail against its awake level from the warm wake's ready time (own row) | at most 2 mV | 0.62 mV | fast_cold | schematic | met |
| vbg against its awake level from the warm wake's ready time (own row) | at most 1 mV | 0.0001 mV | fast_cold | schematic | met |
| Rail peak after pd falls (own row) | at most 1.32 V | 1.206 V | slow_hot | schematic | met |
| Logic leakage in sleep (stretch, figure only) | | 0.61 uA, and 22.3 uA at ff, 3.6 V, 125 C | slow_hot | routed logic, kit cell netlists | measured |
| Image rejection, quadrature mode, code 8 (own row quad_image) | at least 35 dB | 76.3 dB | slow_cold | whole macro, extracted core and divider | met |
| Image rejection without mismatch (own row quad_image_systematic) | at least 51.6 dB | 76.3 dB | slow_cold | whole macro, extracted core and divider | met |
| I and Q against half the tank frequency (own row) | at most 0.1% | 0.0002% | slow_cold | whole macro, extracted core and divider | met |
| I and Q single-ended amplitude at the mixer (own row) | at least 0.3 V | 0.384 V | slow_hot | whole macro, extracted core and divider | met |
| Supply current, quadrature mode (own row) | at most 10 mA | 8.28 mA | typ | whole macro, extracted core and divider | met |
| div_clk period error when quad_en switches (own row) | at most 0.5 tank cycles | 0.010 | slow_cold | whole macro, extracted core and divider | met |
| Rail through both quad_en edges and the whole tail ramps (own rows) | 1.15 to 1.25 V | 1.156 to 1.241 V | fast_cold, slow_hot | schematic reference, regulator and iq_buffers | met |
| Division at 1.05 GHz, divider alone (own row) | at most 0.1% | 0.0015% | slow_hot | extracted divider | met |
| Rail at about 10 mA (own row) | 1.15 to 1.25 V | 1.191 V | fast_cold | schematic | met |
| Rail at about 10 mA under mismatch (own row) | 1.15 to 1.25 V | 1.174 to 1.227 V | fast_cold, slow_hot | schematic, 30 samples a corner | met |
| Rail noise at 1 MHz, 10 mA (own row) | at most 50 nV/rtHz | 41.8 nV/rtHz | slow_hot | schematic, .noise | met |
| Regulator loop phase margin, 10 mA (own row) | at least 45 deg | 81.6 deg | fast_cold | schematic | met |
| Rail peak during the ramp (own row) | at most 1.32 V | 1.207 V | slow_hot, 1 ms | schematic | met |
| Rail line rejection (own row) | at most 1 mV/V | 0.094 mV/V | slow_hot | schematic | met |
| Bias current line sensitivity (own row) | at most 0.1 %/V | 0.020 %/V | slow_hot | schematic | met |
| Divider ratio (own row) | at most 0.1% | 0.0006% | slow_hot | whole macro, extracted core and divider, phase-noise run | met |
| Divider ratio, 10 mismatch samples at typ (own row) | at most 0.1% | 0.0029% | typ, sample 10 | whole macro, extracted core and divider, 100 ns runs | met |
| Count error after a code step (own row code_step) | at most 0.25 counts | 0.043 | slow_cold | extracted core alone | met |
| Largest departure of a band step from the mean step (own row bank_dnl) | at most 0.5 LSB | 0.018 LSB | fast_cold | extracted core alone, .ac | met |
| Pushing bench, both macros at 3.3 V (own row) | at most 20 kHz/V | 0 kHz/V | typ | whole macro, extracted core and divider | met |
| Phase noise at 1 MHz (stretch) | at most -120 dBc/Hz | -132.7 dBc/Hz | slow_hot | Leeson estimate built from .noise | met |
| Drift, -40 to 125 C (stretch) | at most 1.5 MHz | 1.43 MHz | fast_cold | whole macro, extracted core and divider | met |

The drawn core and the drawn divider have zero DRC errors in the kit's deck and match their schematics in netgen. The routing violations count the router's last DRC count, antenna violations and the kit's minimal deck except its density rules, which are judged over the whole chip or an 800 um window and are left to the chip's fill. The five planted faults of signoff/gaurix.toml and the two of signoff/vco_core.toml were each caught: the dummy converter left off the master latch by the systematic image rejection row, the swapped plate resistors by LVS and the bank drawn off its binary ratio by the bank_dnl row. .ci/run took 35.3 min on 8 cores and 241.5 CPU minutes of user time with nothing else running, and its sign-off runs 34.8 min with the three configurations and the measurement tests side by side: the rows of signoff/gaurix.toml 27.8 min and its faults 7.1 min after them. So CI is over both its 30 minute and its 200 CPU minute budgets, which stand in signoff/pending (design notes, Run time). CI prints the CPU time of each bench's ngspice runs, sampled every 2 s: the whole-macro runs used 182.2 CPU minutes (count 42.8, edges 19.1, push 17.1, model 15.9, drift 14.1, divider_lock 8.9, pn 8.3, quad 7.4, cal 7.0, quad_copied_input 6.9, toggle 6.9, sleep 6.4, quad_no_dummy 6.3, bandgap_follower_awake 4.5), the core-alone runs 23.4 and the divider-alone runs 8.9. Unchanged benches differ by up to 23% in CPU time from one run to the next on this machine (count 2209 s to 2715 s over four runs), so the figures of one run carry that spread. Where no shared lock folder lies beside the clone, the lock check is not applicable and compares nothing. signoff/pending holds sleep_lv, the CI budget and the two rows of the drawn bandgap and regulator, which are not built yet. ``make warm`` (outside CI, at commit d8bf0ad) woke the whole macro at typ to 0.98 kHz above an awake macro in the same deck over the 200 ns after the warm wake's ready time (design notes, Power-down).

## Blocks

| Block | File | Supply | Design |
|---|---|---|---|
| bandgap | ip/bandgap.spice | vdd | Brokaw cell on npn13G2, 4:1 collector current ratio and 1:8 emitter ratio, sg13_hv collector cascodes, cascoded 1:4 mirror, own amplifier and start-up, bias currents from vbg over rppd through mirrors cascoded from vdd, pd latch from vdd_dig with a switch on every branch from vdd |
| regulator | ip/regulator.spice | vdd | rhigh and cap_cmim filter with a start-up bypass, sg13_hv folded-cascode amplifier, sg13_hv_pmos pass device, rppd divider to 1.2 V, pd latch holding the pass gate at vdd and discharging the rail in sleep |
| vco_core | ip/vco_core.spice, layout/vco_core.tcl | rail | NMOS cross-coupled sg13_lv pair, code-scaled PMOS tail into the centre tap, AC-coupled MOS varactors with replica bias, 4-bit cap_cmim bank with its switch gates at 0.95 V, its off-state plates at half the code level and pull-downs on the on-state plates. Drawn in Magic (154 x 367 um) |
| lo_buffer | ip/lo_buffer.spice | rail | AC-coupled NMOS differential pair (40u/0.26u, sized for the clock duty cycle of the quadrature) with rppd loads |
| div2 | ip/div2.spice, layout/div2.tcl | rail | two CML latches in a loop, master (Q) and slave (I) with equal loads. Drawn in Magic (82 x 65 um), latches mirrored for equal output wiring, rppd 2u/5.2u loads |
| iq_buffer | ip/iq_buffer.spice | rail | CML buffer from one latch to one mixer LO port, instantiated twice, tail mirrored from the divider's reference and switched in its drain by quad_en through an sg13_hv level shift, the switch gate slewed so each tail ramps over 250 to 500 ns |
| cml2cmos | ip/cml2cmos.spice | vdd_dig | AC-coupled self-biased inverter and inverter chain, a second instance as the equal load on the master latch, first stage behind a pd header with its inputs clamped in sleep |
| gaurix_cal | rtl/gaurix_cal.sv | vdd_dig | window counter and successive-approximation band search, frozen by pd with clk_ref gated at its root, cold and warm wake |
| coil | ip/coil.spice | | lumped 5 nH differential coil with centre tap, Q 25 at 915 MHz, bench part |
| gaurix | ip/gaurix.spice | | top level of the analog blocks |
| gaurix_vco | model/gaurix_vco.va | | Verilog-A model of the divided output against tuning, code and supply, phase through ddt, parameters from block runs at each corner |

## Tools

The project needs ngspice 45, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD, Magic, netgen, KLayout, Tcl with tcllib, the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the specification. The logic is placed and routed by the stock OpenROAD-flow-scripts flow in `$FLOW_HOME` on the ihp-sg13g2 platform, and flow/ holds the design's own configuration, constraints, kit-cell clock gate and per-corner timing script. The plots of the datasheet are drawn with matplotlib, which doc/make_plots.py installs from PyPI into a virtual environment under build/plots. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Use

```
make core        # whole macro at typical: frequency for every band code, rail and supply current
make layout      # draw the core and the divider, DRC, LVS, extraction and the own rule check of each
make logic       # self-checking Verilator bench of the calibration logic (failures, cases)
make reset       # Icarus reset test of the calibration logic (unknown_outputs)
make flow        # calibration logic through the OpenROAD flow: setup and hold slack, routing violations
make cal CORNER=slow TEMP=125   # supply ramp, transistor start-up, model with the logic: chosen code, frequency, done time, reach
make model       # Verilog-A model from the block runs, band overlap and agreement at every corner
make warm        # the whole macro through a sleep and a warm wake at typ against an awake macro (about 95 CPU minutes)
make test        # the layout, then the measurement tests beside a signoff run of each configuration in signoff/
python3 doc/make_plots.py build/signoff/gaurix LABEL   # datasheet plots from a sign-off run
python3 doc/datasheet_tables.py build/signoff/gaurix build/signoff/vco_core build/signoff/div2 LABEL > doc/datasheet_tables.rst
```

`make push`, `make regnoise` and `make pn` run those benches at every corner. `make push-null` runs the pushing bench with both macros at 3.3 V, which shows the integration error alone, at typical unless `CORNER` names another corner. `make crossings` runs the blocks' shortest benches at the four crossings of tb/crossing_corners.toml, outside CI (`BENCHES="alone core"` narrows it, and `BENCHES=quad` runs the quadrature bench). `make rules GDS=FILE` runs the own check of LU.b and the wide-line spacing rules on a layout. `JOBS` sets how many runs `make core` starts at once.

The logic bench drives gaurix_cal from a behavioural VCO whose frequency at each code comes from tb/logic/band_table.txt, which holds the model's frequency at 0.6 V for each code at typical, written by scripts/band_table.tcl from the model bench's log. A case can replace that table with its own, as the ties and the repeated counts do.

Every target that simulates the drawn blocks (core, cal, model, push, push-null, regnoise, pn, crossings) first builds build/layout/vco_core.spice and build/layout/div2.spice with the layout run of that block when the netlist is missing or older than the block's sources, so on a fresh clone `make core` draws, checks and extracts both before its runs. A drawn block is simulated from build/layout/BLOCK.spice, Magic's extraction with the fingers of each multi-finger transistor merged into one device (scripts/merge_fingers.tcl). The kit's model gives a varactor simulated finger by finger about 8% more capacitance than the same device with its finger count, and the finger-by-finger netlist runs about four times slower.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | calibration logic, its clock gate and its d_cosim wrapper |
| flow/ | OpenROAD flow configuration of the calibration logic, its SDC, the kit-cell clock gate, track and routing settings, the per-corner timing script |
| tb/ | ngspice benches, the crossing corners, the logic bench and reset test with the band table (tb/logic/) |
| layout/ | Magic scripts of the core and the divider, GDS finishing, own rule check, layout picture |
| scripts/ | Tcl measurement code, bench runners, the layout build and the cosim build |
| signoff/ | gaurix.toml (whole macro), vco_core.toml (drawn core), div2.toml (drawn divider), the locked limits, pending |
| tests/ | tcltest files, cases/, faults/ |
| model/ | Verilog-A model of the VCO |
| doc/ | datasheet, design review, design notes, plots and layout picture with their scripts |
