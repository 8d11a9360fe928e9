gaurix band edges and device stress, one macro a run
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice
.include tb/edges_probes.spice

* scripts/edges.tcl runs this deck three times, replacing this line: code 0 at 0.2 V for the
* highest frequency, code 15 at 1.0 V for the lowest, code 0 at 1.0 V for the largest
* varactor drive; one macro a deck costs less CPU time than three in one (design notes, Run time)
.param code=0 tune=0.2
xedge edge_p edge_n macro_bench code={code} tune={tune} supply={vdd} digital={vdig}

.save v(edge_p) v(edge_n)
* KLU as the solver: the core, edges and count decks gave the same figures as
* with the default solver in 20 to 35% less CPU time (typ and slow_cold runs)
.option method=trap klu

.control
set num_threads=1
tran 9p 160n 0 9p
write edges.raw
.endc
.end
