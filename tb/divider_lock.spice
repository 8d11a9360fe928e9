gaurix divider lock, whole macro at code 8 and 0.6 V, for the mismatch samples of the divider
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

xbench tank_p tank_n macro_bench code=8 tune=0.6 supply={vdd} digital={vdig}

* KLU as the solver, as in the core bench
.option method=trap klu

* 100 ns: the tank amplitude is at its final value within 0.1% from 20 ns, and the ratio of
* two frequencies taken over one span needs no settled frequency (design notes, Divider)
.control
set num_threads=1
save tank_p tank_n xbench.div_clk
tran 9p 100n 0 9p
let tank = v(tank_p) - v(tank_n)
let divided = v(xbench.div_clk)
write divider_lock.raw tank divided
.endc
.end
