gaurix whole macro with quad_en raised and lowered at code 8
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice

xbench tank_p tank_n macro_bench code=8 tune=0.6 quad=0 toggle_on=40n toggle_off=140n supply={vdd} digital={vdig}

.option method=trap klu

.control
set num_threads=1
save tank_p tank_n xbench.div_clk xbench.quad_en
tran 9p 200n 0 9p
let tank = v(tank_p) - v(tank_n)
let divided = v(xbench.div_clk)
let enable = v(xbench.quad_en)
write toggle.raw tank divided enable
.endc
.end
