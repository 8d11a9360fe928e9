gaurix vco core alone, band code step as the calibration makes it
.include ip/bandgap.spice
.include ip/lo_buffer.spice
.include ip/coil.spice
.include tb/mixer_load.spice
.param tune=0.6 vrail=1.2

* rail at a fixed level, with the regulator's output impedance and decoupling
vrail rail_source 0 {vrail}
rrail rail_source vreg 0.5
crail vreg 0 105p

* bias currents made by the bandgap at this corner
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vdigital vdd_dig 0 {vdig}
rpd pd 0 1k
xbandgap vdd vdd_dig 0 pd vbg ibn ibp_buf ibp_div bandgap
xdivbias ibp_div ibp_div 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tuning and band code through their source resistance
vtune_source tune_source 0 {tune}
rtune tune_source vtune 1k
* code 7 to code 8 at 30 ns, the step that switches the largest bit on
vcode0 code0_source 0 pwl(0 {vdig} 30n {vdig} 30.1n 0)
vcode1 code1_source 0 pwl(0 {vdig} 30n {vdig} 30.1n 0)
vcode2 code2_source 0 pwl(0 {vdig} 30n {vdig} 30.1n 0)
vcode3 code3_source 0 pwl(0 0 30n 0 30.1n {vdig})
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k

* core, coil and the buffer that loads the tank
xcore vreg 0 tank_p tank_n ct vtune code0 code1 code2 code3 ibn vco_core
xcoil tank_p tank_n ct coil
xbuffer vreg 0 tank_p tank_n lo_p lo_n ibp_buf lo_buffer
xmixer lo_p lo_n 0 mixer_lo_load
* div2's coupled clock inputs with its quadrature loads, 163 fF a side at 868 MHz
* in an .ac of the schematic, and about 180 fF with the drawn clock wiring
cdiv_p lo_p 0 180f
cdiv_n lo_n 0 180f

* differential kick, 0.3 pC into the tank once the run starts
ikick tank_p tank_n pulse(0 2m 0.1n 20p 20p 130p 1)

* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
save tank_p tank_n
tran 9p 730n 0 9p
let tank = v(tank_p) - v(tank_n)
write step.raw tank
.endc
.end
