gaurix sleep current and device stress, pd raised from the awake macro and dropped again
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

* awake from the operating point, pd high from 10 ns to 5 us, and fast_start high from pd
* rising to the end of the run, as the logic holds it until 64 reference cycles after the wake
xbench tank_p tank_n macro_bench code=8 tune=0.6 supply={vdd} digital={vdig} kick=0
+ sleep_on=10n sleep_off=5u fast_on=10n fast_off=1

.option method=gear

.control
set num_threads=1
* every node, because the stress scan reads each sg13_lv terminal of the macro
save all
tran 1n 5.2u 0 20n
write sleep.raw
.endc
.end
