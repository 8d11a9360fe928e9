gaurix band edges and device stress, three macros in one deck
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice
.include tb/edges_probes.spice

* highest frequency, lowest frequency, largest varactor drive
xhigh high_p high_n macro_bench code=0 tune=0.2 supply={vdd} digital={vdig}
xlow low_p low_n macro_bench code=15 tune=1.0 supply={vdd} digital={vdig}
xswing swing_p swing_n macro_bench code=0 tune=1.0 supply={vdd} digital={vdig}

.save v(high_p) v(high_n) v(low_p) v(low_n) v(swing_p) v(swing_n)
* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
tran 9p 160n 0 9p
write edges.raw
.endc
.end
