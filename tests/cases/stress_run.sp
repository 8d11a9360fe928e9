* two benches of a core, as in a run folder
.lib models/cornerMOSlv.lib mos_tt
.include stress_cells.spice
.subckt macro vreg vss p n bias
xcore vreg vss p n bias core
.ends macro
.subckt bench p n params: supply=1.2
vrail vreg 0 {supply}
ibias vreg bias 50u
xmacro vreg gnd p n bias macro
.ends bench
xone one_p one_n bench supply=1.2
xtwo two_p two_n bench supply=1.2
.control
save one_p one_n xone.bias xone.xmacro.xcore.x1_tail
save two_p two_n xtwo.bias xtwo.xmacro.xcore.x1_tail
tran 1n 4n
write stress.raw
.endc
.end
