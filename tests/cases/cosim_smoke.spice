gaurix_cal through d_cosim with bench clocks

.param vdig=1.2

* supplies and clocks
vdig vdig 0 {vdig}
vref ref_src 0 pulse(0 {vdig} 5n 0.5n 0.5n 18.73n 38.46n)
rref ref_src ref_pin 100
cref ref_pin 0 20f
* 457 MHz, so every window holds 16 / 26 MHz * 457 MHz = 281.2 edges
vdiv div_src 0 pulse(0 {vdig} 1n 30p 30p 1.064n 2.188n)
rdiv div_src div_pin 100
cdiv div_pin 0 20f

* reset pulses low again at 8 us for the second run
vrst rst_src 0 pwl(0 0 100n 0 100.5n {vdig} 8u {vdig} 8.0005u 0 8.2u 0 8.2005u {vdig})
rrst rst_src rst_pin 1k

* target 282, settle 96 then 12
vhigh high 0 {vdig}
vlow low 0 0
vset6 set6 0 pwl(0 {vdig} 8.1u {vdig} 8.1005u 0)
vset3 set3 0 pwl(0 0 8.1u 0 8.1005u {vdig})

abridge [ref_pin div_pin rst_pin low low set6 set6 low set3 set3 low low
+ high low low low high high low high low] [ref div rst_n sleep s7 s6 s5 s4 s3 s2 s1 s0
+ t8 t7 t6 t5 t4 t3 t2 t1 t0] to_digital
.model to_digital adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)

acal [s7 s6 s5 s4 s3 s2 s1 s0 t8 t7 t6 t5 t4 t3 t2 t1 t0 sleep rst_n div ref]
+ [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 gate fast_start range_error done c3 c2 c1 c0] null calibration
.model calibration d_cosim(simulation="build/cosim/gaurix_cal_cosim.so" delay=10p)

abridge_out [k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 gate fast_start range_error done c3 c2 c1 c0]
+ [a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 gate_a fast_a error_a done_a code3 code2 code1 code0] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

bcount count 0 v=512*v(a9)+256*v(a8)+128*v(a7)+64*v(a6)+32*v(a5)+16*v(a4)+8*v(a3)+4*v(a2)+2*v(a1)+v(a0)
bcode code 0 v=8*v(code3)+4*v(code2)+2*v(code1)+v(code0)

.options noacct
.control
set num_threads=1
save count code gate_a fast_a error_a done_a
tran 0.2n 13u 0 0.2n

* first calibration, settle 96
meas tran fast_fall_1 when v(fast_a)=0.5 fall=1
meas tran gate_open_1 when v(gate_a)=0.5 rise=1
meas tran first_count_1 find v(count) when v(gate_a)=0.5 rise=2
meas tran done_1 when v(done_a)=0.5 rise=1
meas tran code_1 find v(code) at=7.9u
meas tran error_1 find v(error_a) at=7.9u

* second calibration, settle 12, reset released at 8.2 us
meas tran fast_fall_2 when v(fast_a)=0.5 fall=1 from=8.25u
meas tran gate_open_2 when v(gate_a)=0.5 rise=1 from=8.2u
meas tran first_count_2 find v(count) when v(gate_a)=0.5 rise=2 from=8.2u
meas tran done_2 when v(done_a)=0.5 rise=1 from=8.2u
meas tran code_2 find v(code) at=12.9u
meas tran error_2 find v(error_a) at=12.9u

* times in microseconds from the release of rst_n
let done_1_us = (done_1 - 100.5n) * 1e6
let done_2_us = (done_2 - 8.2005u) * 1e6
let fast_fall_1_us = (fast_fall_1 - 100.5n) * 1e6
let fast_fall_2_us = (fast_fall_2 - 8.2005u) * 1e6
echo "first_count_1 = $&first_count_1"
echo "fast_fall_1_us = $&fast_fall_1_us"
echo "done_1_us = $&done_1_us"
echo "code_1 = $&code_1"
echo "range_error_1 = $&error_1"
echo "first_count_2 = $&first_count_2"
echo "fast_fall_2_us = $&fast_fall_2_us"
echo "done_2_us = $&done_2_us"
echo "code_2 = $&code_2"
echo "range_error_2 = $&error_2"
.endc
.end
