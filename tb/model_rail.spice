.subckt model_rail_tank tank_p tank_n vtune code0 code1 code2 code3 params: rail=1.2 supply=3.3
* rail at a set level, with the regulator's output impedance and decoupling
vrail rail_source 0 {rail}
rrail rail_source vreg 0.5
crail vreg 0 105p

* bias currents made by the bandgap at this corner
vsupply supply_source 0 {supply}
rsupply supply_source vdd 0.5
vdigital vdd_dig 0 {vdig}
rpd pd 0 1k
xbandgap vdd vdd_dig 0 pd vbg ibn ibp_buf ibp_div bandgap
xdivbias ibp_div ibp_div 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* core, coil and the buffer that loads the tank
xcore vreg 0 macro_p macro_n ct vtune code0 code1 code2 code3 ibn vco_core
xbuffer vreg 0 macro_p macro_n lo_p lo_n ibp_buf lo_buffer
xcoil tank_p tank_n ct coil
vsense_p tank_p macro_p 0
vsense_n tank_n macro_n 0
xmixer lo_p lo_n 0 mixer_lo_load
* div2's coupled clock inputs with its quadrature loads, 163 fF a side at 868 MHz
* in an .ac of the schematic, and about 180 fF with the drawn clock wiring
cdiv_p lo_p 0 180f
cdiv_n lo_n 0 180f

.ends model_rail_tank
