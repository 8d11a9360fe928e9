gaurix phase noise, a Leeson estimate built from .noise
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

xbench tank_p tank_n macro_bench code=8 tune=0.6 supply={vdd} digital={vdig}

* ac probe of the tank impedance, idle in the transient
itest tank_p tank_n dc 0 ac 1

.option method=trap

.control
set num_threads=1

* large signal: amplitude, frequency and tail current, and the divided output for the divider row
save tank_p tank_n v.xbench.vtail#branch xbench.div_clk
tran 9p 160n 0 9p
let tank = v(tank_p) - v(tank_n)
let tail = i(v.xbench.vtail)
let divided = v(xbench.div_clk)
write pn_tran.raw tank tail divided
meas tran first_edge when tank=0 rise=75
meas tran last_edge when tank=0 rise=130
let offset = 55 / (last_edge - first_edge) + 1e6
set offset_hz = $&offset

* small signal at the operating point, 1 MHz from the carrier
* reset first, because the operating point does not converge from the oscillating state
reset
noise v(tank_p,tank_n) itest lin 1 $offset_hz $offset_hz
let density = onoise_spectrum
write pn_noise.raw density
ac lin 1 $offset_hz $offset_hz
let impedance = mag(v(tank_p) - v(tank_n))
write pn_ac.raw impedance
.endc
.end
