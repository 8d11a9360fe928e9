.subckt model_tank tank_p tank_n vtune code0 code1 code2 code3 params: supply=3.3 digital=1.2
* supplies through their own source resistance
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.5
vdigital digital_source 0 {digital}
rdigital digital_source vdd_dig 1
rfast fast_start 0 1k
rpd pd 0 1k
rquad quad_en 0 1k

xmacro vdd vdd_dig 0 vtune fast_start quad_en pd code0 code1 code2 code3 macro_p macro_n ct lo_p lo_n div_clk
+ lo_i_p lo_i_n lo_q_p lo_q_n gaurix
xcoil tank_p tank_n coil_tap coil
vtail ct coil_tap 0

* current into the macro's tank pins, so the coil stays out of the admittance
vsense_p tank_p macro_p 0
vsense_n tank_n macro_n 0

* divider start, as in the macro bench
.ic v(xmacro.divq_p)=1.0 v(xmacro.divq_n)=0.95

xmixer lo_p lo_n 0 mixer_lo_load
xmixer_i lo_i_p lo_i_n 0 mixer_lo_load
xmixer_q lo_q_p lo_q_n 0 mixer_lo_load
xlogic div_clk vdd_dig 0 logic_clock_load

.ends model_tank
