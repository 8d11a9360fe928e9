# edges bench macros and the path to their vco_core
foreach file {ip/vco_core.spice ip/gaurix.spice tb/macro_bench.spice} {
    netlist::load $file
}
set edges_macros {
    xhigh {high_p high_n}
    xlow {low_p low_n}
    xswing {swing_p swing_n}
}
proc edges_path {name} {
    return [list [list $name macro_bench] {xmacro gaurix} {xcore vco_core}]
}
