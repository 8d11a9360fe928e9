gaurix whole macro in quadrature mode at code 8
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

xbench tank_p tank_n macro_bench code=8 tune=0.6 quad=1 supply={vdd} digital={vdig}

.option method=trap klu

.control
set num_threads=1
save tank_p tank_n xbench.lo_i_p xbench.lo_i_n xbench.lo_q_p xbench.lo_q_n v.xbench.vsupply#branch v.xbench.vdigital#branch v.xbench.vlogic#branch
* the rail load is the pass devices' channel current, of which about 20 uA feeds the
* regulator's own divider, and these probes need the regulator's schematic device names
save @n.xbench.xmacro.xregulator.xcell.xmp1.nsg13_hv_pmos[ids] @n.xbench.xmacro.xregulator.xcell.xmp2.nsg13_hv_pmos[ids]
save @n.xbench.xmacro.xregulator.xcell.xmp3.nsg13_hv_pmos[ids] @n.xbench.xmacro.xregulator.xcell.xmp4.nsg13_hv_pmos[ids]
tran 9p 200n 0 9p
let tank = v(tank_p) - v(tank_n)
let i_p = v(xbench.lo_i_p)
let i_n = v(xbench.lo_i_n)
let q_p = v(xbench.lo_q_p)
let q_n = v(xbench.lo_q_n)
let supply = -i(v.xbench.vsupply)
* vdd_dig current of the macro alone, the bench's logic load taken out
let digital = -i(v.xbench.vdigital) - i(v.xbench.vlogic)
let rail_load = abs(@n.xbench.xmacro.xregulator.xcell.xmp1.nsg13_hv_pmos[ids] + @n.xbench.xmacro.xregulator.xcell.xmp2.nsg13_hv_pmos[ids] + @n.xbench.xmacro.xregulator.xcell.xmp3.nsg13_hv_pmos[ids] + @n.xbench.xmacro.xregulator.xcell.xmp4.nsg13_hv_pmos[ids])
write quad.raw tank i_p i_n q_p q_n supply rail_load digital
.endc
.end
