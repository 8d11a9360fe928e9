gaurix whole macro at one band code
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice
.param code=8 tune=0.6

xbench tank_p tank_n macro_bench code={code} tune={tune} supply={vdd} digital={vdig}

* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
save tank_p tank_n xbench.xmacro.vreg xbench.div_clk v.xbench.vsupply#branch v.xbench.vdigital#branch v.xbench.vlogic#branch
tran 9p 200n 0 9p
let tank = v(tank_p) - v(tank_n)
let rail = v(xbench.xmacro.vreg)
let supply = -i(v.xbench.vsupply)
let divided = v(xbench.div_clk)
* vdd_dig current of the macro alone, the bench's logic load taken out
let digital = -i(v.xbench.vdigital) - i(v.xbench.vlogic)
write core.raw tank rail supply divided digital
.endc
.end
