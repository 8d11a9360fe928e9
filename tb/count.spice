gaurix one calibration window, whole macro with the logic in d_cosim
.include ip/gaurix.spice
.include tb/mixer_load.spice
.param tune=0.6

* the macro starts from its 3.0 V operating point at every corner
vsupply supply_source 0 3.0
rsupply supply_source vdd 0.5
vdigital digital_source 0 {vdig}
rdigital digital_source vdd_dig 1
vtune_source tune_source 0 {tune}
rtune tune_source vtune 1k
rquad quad_en 0 1k
rpd pd 0 1k

* 26 MHz reference and reset from the system, with real edges
vref ref_source 0 pulse(0 {vdig} 5n 100p 100p 19.13n 38.4615n)
rref ref_source ref_pin 100
cref ref_pin 0 20f
vreset reset_source 0 pwl(0 0 20n 0 20.5n {vdig})
rreset reset_source reset_pin 1k

xmacro vdd vdd_dig 0 vtune fast_start quad_en pd code0 code1 code2 code3 tank_p tank_n ct lo_p lo_n div_clk
+ lo_i_p lo_i_n lo_q_p lo_q_n gaurix
xcoil tank_p tank_n ct coil
xmixer lo_p lo_n 0 mixer_lo_load
xmixer_i lo_i_p lo_i_n 0 mixer_lo_load
xmixer_q lo_q_p lo_q_n 0 mixer_lo_load
xlogic div_clk vdd_dig 0 logic_clock_load

* differential kick, 0.3 pC into the tank once the run starts
ikick tank_p tank_n pulse(0 2m 0.1n 20p 20p 130p 1)

* divider start, 50 mV across the master latch at the operating point
* the latches are symmetric, and without it only solver residue starts them
.ic v(xmacro.divq_p)=1.0 v(xmacro.divq_n)=0.95

* calibration logic: settle 2, target 282 (915 MHz)
* the core runs from the kick on, so two cycles are enough before the window
vhigh high 0 {vdig}
vlow low 0 0
abridge [ref_pin div_clk reset_pin pd low low low low low low high low
+ high low low low high high low high low] [ref div rst_n sleep s7 s6 s5 s4 s3 s2 s1 s0
+ t8 t7 t6 t5 t4 t3 t2 t1 t0] to_digital
.model to_digital adc_bridge(in_low={0.4*vdig} in_high={0.6*vdig} rise_delay=10p fall_delay=10p)
acal [s7 s6 s5 s4 s3 s2 s1 s0 t8 t7 t6 t5 t4 t3 t2 t1 t0 sleep rst_n div ref]
+ [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 gate fast range_error done c3 c2 c1 c0] null calibration
.model calibration d_cosim(simulation="$ROOT/build/cosim/gaurix_cal_cosim.so" delay=10p)
* the operating point sees the bridges' undefined level, so it is set to the
* reset state (fast_start high, code 8) to avoid a code step at time zero
adrive_high [fast c3] [fast_drive code3_drive] to_pins_high
adrive_low [c2 c1 c0] [code2_drive code1_drive code0_drive] to_pins_low
.model to_pins_high dac_bridge(out_low=0 out_high={vdig} out_undef={vdig} t_rise=50p t_fall=50p)
.model to_pins_low dac_bridge(out_low=0 out_high={vdig} out_undef=0 t_rise=50p t_fall=50p)
rfast fast_drive fast_start 200
rcode3 code3_drive code3 200
rcode2 code2_drive code2 200
rcode1 code1_drive code1 200
rcode0 code0_drive code0 200
areport [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 gate] [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 gate_level] to_levels
.model to_levels dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
bcount count_level 0 v=512*v(a9)+256*v(a8)+128*v(a7)+64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0)

* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

* 9 ps as in the oscillator benches: at 20 ps the error control rejected 45 k of 148 k steps,
* and the run took 822 s at typ against 732 s at 9 ps with 23 k rejected (design notes)
.control
set num_threads=1
save tank_p tank_n ref_pin count_level gate_level
tran 9p 0.93u 0 9p
let tank = v(tank_p) - v(tank_n)
let reference = v(ref_pin)
let count_value = v(count_level)
let window = v(gate_level)
write count.raw tank reference count_value window
.endc
.end
