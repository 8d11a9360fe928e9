gaurix drift over -40 to 125 C at code 8 and 0.6 V tuning
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

xbench tank_p tank_n macro_bench code=8 tune=0.6 supply={vdd} digital={vdig}

* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
save tank_p tank_n

* cold end
option temp=-40
tran 9p 200n 0 9p
let tank = v(tank_p) - v(tank_n)
write drift_cold.raw tank

* hot end
* reset first: without it the second run at fast_cold read 1560 MHz where a fresh run reads 909 MHz
reset
option temp=125
tran 9p 200n 0 9p
let tank = v(tank_p) - v(tank_n)
write drift_hot.raw tank
.endc
.end
