gaurix divider alone in quadrature mode, driven through the lo buffer and loaded as in the macro
.include ip/lo_buffer.spice
.include ip/iq_buffer.spice
.include ip/cml2cmos.spice
.include ip/bandgap.spice
.include tb/mixer_load.spice
.param fin=0.868e9 vrail=1.15

* rail at a fixed level, with the regulator's output impedance and decoupling
vrail rail_source 0 {vrail}
rrail rail_source vreg 0.5
crail vreg 0 105p

* supplies and bias currents made by the bandgap at this corner
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vdigital digital_source 0 {vdig}
rdigital digital_source vdd_dig 1
rpd pd 0 1k
xbandgap vdd vdd_dig 0 pd vbg ibn ibp_buf ibp_div bandgap
xcorebias ibn ibn vreg vreg sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
vquad quad_source 0 {vdig}
rquad quad_source quad_en 1k

* tank stand-in at the corner's smallest single-ended amplitude (code 15, 0.2 V tuning, whole macro)
* the corner is told apart by the kit's own corner parameters (oxide factor of the process,
* capacitor factor of the passives) with vdd and temperature, and a corner without an entry
* gets zero, which the post script refuses
* 100 ohm a side stands for the tank away from its carrier, where coil and bank show tens of ohms
* the sine comes in over 3 ns of raised cosine, because an abrupt start leaves a differential step
* on the lo buffer's input coupling (about 30 ns) that read the phase error 0.17 degrees low
.param process = {sg13g2_lv_nmos_toxo > 1.02 ? 1 : sg13g2_lv_nmos_toxo < 0.98 ? -1 : 0}
.param passives = {cap_cpara > 1.05 ? 1 : cap_cpara < 0.95 ? -1 : 0}
.param supply = {vdd > 3.45 ? 1 : vdd < 3.15 ? -1 : 0}
bamplitude amplitude 0 v = ({process} == 0 && {passives} == 0 && {supply} == 0 && abs(temper - 27) < 1 ? 0.364 :
+ {process} == 1 && {passives} == 1 && {supply} == -1 && abs(temper - 125) < 1 ? 0.299 :
+ {process} == 1 && {passives} == 1 && {supply} == -1 && abs(temper + 40) < 1 ? 0.329 :
+ {process} == -1 && {passives} == -1 && {supply} == 1 && abs(temper + 40) < 1 ? 0.427 :
+ {process} == 1 && {passives} == 0 && {supply} == -1 && abs(temper + 40) < 1 ? 0.369 :
+ {process} == -1 && {passives} == -1 && {supply} == -1 && abs(temper - 125) < 1 ? 0.371 :
+ {process} == 1 && {passives} == -1 && {supply} == 0 && abs(temper - 27) < 1 ? 0.400 :
+ {process} == -1 && {passives} == 1 && {supply} == 0 && abs(temper - 27) < 1 ? 0.326 :
+ {process} == -1 && {passives} == -1 && {supply} == 1 && abs(temper - 125) < 1 ? 0.371 : 0)
btank_p tank_source_p 0 v = v(amplitude)
+ * (time < 3e-9 ? 0.5 - 0.5 * cos(pi * time / 3e-9) : 1) * sin(2 * pi * {fin} * time)
btank_n tank_source_n 0 v = -v(tank_source_p)
rtank_p tank_source_p tank_p 100
rtank_n tank_source_n tank_n 100

* lo buffer with the direct mixer on its outputs
xbuffer vreg 0 tank_p tank_n lo_p lo_n ibp_buf lo_buffer
xmixer lo_p lo_n 0 mixer_lo_load

* divider, slave latch in phase and master latch in quadrature
xdut vreg 0 lo_p lo_n div_p div_n divq_p divq_n ibp_div div2
xbuffer_i vreg 0 div_p div_n lo_i_p lo_i_n quad_en ibp_div iq_buffer
xbuffer_q vreg 0 divq_p divq_n lo_q_p lo_q_n quad_en ibp_div iq_buffer
xmixer_i lo_i_p lo_i_n 0 mixer_lo_load
xmixer_q lo_q_p lo_q_n 0 mixer_lo_load
xconverter vdd_dig 0 pd div_p div_n div_clk cml2cmos
xlogic div_clk vdd_dig 0 logic_clock_load
xconverter_dummy vdd_dig 0 pd divq_p divq_n dummy_clk cml2cmos

* wire loads between blocks, as in the macro
cw_bias_buf ibp_buf 0 15f
cw_bias_div ibp_div 0 15f
cw_div_p div_p 0 10f
cw_div_n div_n 0 10f
cw_divq_p divq_p 0 10f
cw_divq_n divq_n 0 10f
cw_dummy_clk dummy_clk 0 5f

* divider start, 50 mV across the master latch at the operating point
* the latches are symmetric, and without it only solver residue starts them
* the slave is held balanced, because whatever state the operating point leaves it in
* charges the converter's coupling caps, which then moved the phase error by up to
* 0.2 degrees over the span read
.ic v(divq_p)=1.0 v(divq_n)=0.95 v(div_p)=0.975 v(div_n)=0.975

.save v(amplitude) v(tank_source_p) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)

* the 1 Tohm shunts on every node change no figure, and without them the operating point
* of one slow_cold mismatch sample went singular with the .ic in place
.option method=trap klu rshunt=1e12

.control
set num_threads=1
tran 10p 40n 0 10p
write div_alone.raw
.endc
.end
