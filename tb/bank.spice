gaurix vco core alone, capacitance of the band bank at each bit
.include ip/bandgap.spice
.include ip/lo_buffer.spice
.include ip/coil.spice
.include tb/mixer_load.spice

* rail at its regulated level, with the regulator's output impedance and decoupling
vrail rail_source 0 1.2
rrail rail_source vreg 0.5
crail vreg 0 105p

* bias currents made by the bandgap at this corner
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 0.5
vdigital vdd_dig 0 {vdig}
rpd pd 0 1k
xbandgap vdd vdd_dig 0 pd vbg ibn ibp_buf ibp_div bandgap
xdivbias ibp_div ibp_div 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tuning at the middle of its range and band code bits through their source resistance,
* all bits low at the operating point; level is the logic's high level for alter
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k
vlevel level 0 {vdig}
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k

* core, coil and the buffer that loads the tank, as in the alone bench
xcore vreg 0 tank_p tank_n ct vtune code0 code1 code2 code3 ibn vco_core
xcoil tank_p tank_n ct coil
xbuffer vreg 0 tank_p tank_n lo_p lo_n ibp_buf lo_buffer
xmixer lo_p lo_n 0 mixer_lo_load
cdiv_p lo_p 0 180f
cdiv_n lo_n 0 180f

* 1 A of ac current across the tank: the differential voltage is the tank's impedance,
* and the coil's part of it is the same at every code, so it drops out of the differences
iprobe tank_n tank_p dc 0 ac 1

.control
set num_threads=1
op
let high = v(level)
set high = "$&high"
* code 0, then each bit alone; every line gives the tank capacitance at 900 MHz
ac lin 1 900e6 900e6
let c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * 900e6)
echo "bank_point 0 $&c"
destroy all
alter vcode0 dc = $high
ac lin 1 900e6 900e6
let c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * 900e6)
echo "bank_point 1 $&c"
destroy all
alter vcode0 dc = 0
alter vcode1 dc = $high
ac lin 1 900e6 900e6
let c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * 900e6)
echo "bank_point 2 $&c"
destroy all
alter vcode1 dc = 0
alter vcode2 dc = $high
ac lin 1 900e6 900e6
let c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * 900e6)
echo "bank_point 4 $&c"
destroy all
alter vcode2 dc = 0
alter vcode3 dc = $high
ac lin 1 900e6 900e6
let c = imag(1 / (v(tank_p) - v(tank_n))) / (2 * pi * 900e6)
echo "bank_point 8 $&c"
echo "bank run done"
.endc
.end
