.subckt macro_bench tank_p tank_n params: code=8 tune=0.6 supply=3.3 digital=1.2 quad=0 toggle_on=1 toggle_off=2
+ sleep_on=1 sleep_off=2 fast_on=1 fast_off=2 kick=1
* supplies through their own source resistance
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.5
vdigital digital_source 0 {digital}
rdigital digital_source vdd_dig 1

* loop filter output and static control lines
vtune_source tune_source 0 {tune}
rtune tune_source vtune 1k
* fast_start high from fast_on to fast_off, pd high from sleep_on to sleep_off
vfast fast_source 0 pwl(0 0 {fast_on} 0 {fast_on+100p} {digital} {fast_off} {digital} {fast_off+100p} 0)
rfast fast_source fast_start 1k
vpd pd_source 0 pwl(0 0 {sleep_on} 0 {sleep_on+100p} {digital} {sleep_off} {digital} {sleep_off+100p} 0)
rpd pd_source pd 1k
vcode0 code0_source 0 {digital*(code-2*floor(code/2))}
vcode1 code1_source 0 {digital*(floor(code/2)-2*floor(code/4))}
vcode2 code2_source 0 {digital*(floor(code/4)-2*floor(code/8))}
vcode3 code3_source 0 {digital*(floor(code/8)-2*floor(code/16))}
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
* quad_en at quad, and high from toggle_on to toggle_off
vquad quad_source 0 pwl(0 {digital*quad} {toggle_on} {digital*quad} {toggle_on+100p} {digital}
+ {toggle_off} {digital} {toggle_off+100p} {digital*quad})
rquad quad_source quad_en 1k

xmacro vdd vdd_dig 0 vtune fast_start quad_en pd code0 code1 code2 code3 tank_p tank_n ct lo_p lo_n div_clk
+ lo_i_p lo_i_n lo_q_p lo_q_n gaurix
xcoil tank_p tank_n coil_tap coil

* differential kick, 0.3 pC into the tank once the run starts, none with kick=0
ikick tank_p tank_n pulse(0 {2m*kick} 0.1n 20p 20p 130p 1)

* divider start, 50 mV across the master latch at the operating point
* the latches are symmetric, and without it only solver residue starts them
.ic v(xmacro.divq_p)=1.0 v(xmacro.divq_n)=0.95

* tail current probe at the coil centre tap
vtail ct coil_tap 0
xmixer lo_p lo_n 0 mixer_lo_load
xmixer_i lo_i_p lo_i_n 0 mixer_lo_load
xmixer_q lo_q_p lo_q_n 0 mixer_lo_load
* the logic load's own supply current, kept apart from the macro's
vlogic vdd_dig logic_supply 0
xlogic div_clk logic_supply 0 logic_clock_load

.ends macro_bench
