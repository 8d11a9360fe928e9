gaurix pushing, two macros at 3.0 and 3.6 V in one deck
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice
* null=1 puts both macros at 3.3 V, so the figure shows the integration error alone
.param null=0
.param null_run={null}
.param supply_low={null_run > 0.5 ? 3.3 : 3.0}
.param supply_high={null_run > 0.5 ? 3.3 : 3.6}

xlow low_p low_n macro_bench code=8 tune=0.6 supply={supply_low} digital={vdig}
xhigh high_p high_n macro_bench code=8 tune=0.6 supply={supply_high} digital={vdig}

* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
save low_p low_n high_p high_n xlow.vdd xhigh.vdd
tran 9p 160n 0 9p
let tank_low = v(low_p) - v(low_n)
let tank_high = v(high_p) - v(high_n)
let supply_low = v(xlow.vdd)
let supply_high = v(xhigh.vdd)
write push.raw tank_low tank_high supply_low supply_high
.endc
.end
