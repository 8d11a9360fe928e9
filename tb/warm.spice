gaurix whole macro through a sleep and a warm wake, against an awake macro
.include ip/gaurix.spice
.include tb/mixer_load.spice
.include tb/macro_bench.spice
.param code=8 tune=0.6

* pd falls a quarter reference period after an edge, and the logic lowers fast_start at
* the 67th reference edge after that and raises done at the 99th
.param period={1/26e6}
.param sleep_on=300n
.param sleep_off=1.3u
.param fast_off={sleep_off+66.75*period}
.param ready={sleep_off+98.75*period}

xawake tank_p tank_n macro_bench code={code} tune={tune} supply={vdd} digital={vdig}
xwarm warm_p warm_n macro_bench code={code} tune={tune} supply={vdd} digital={vdig}
+ sleep_on={sleep_on} sleep_off={sleep_off} fast_on={sleep_on} fast_off={fast_off}

* noise starts a real tank after the wake; here a second kick does, once the rail is up
ikick_wake warm_p warm_n pulse(0 2m {sleep_off+0.8u} 20p 20p 130p 1)

.option method=trap klu

.control
set num_threads=1
save tank_p tank_n warm_p warm_n xawake.xmacro.vreg xwarm.xmacro.vreg xwarm.pd xwarm.div_clk
tran 9p 5.35u 0 9p
let awake = v(tank_p) - v(tank_n)
let warm = v(warm_p) - v(warm_n)
let awake_rail = v(xawake.xmacro.vreg)
let warm_rail = v(xwarm.xmacro.vreg)
let sleep = v(xwarm.pd)
let divided = v(xwarm.div_clk)
write warm.raw awake warm awake_rail warm_rail sleep divided
.endc
.end
