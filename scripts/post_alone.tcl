source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot alone.raw]
set time [rawfile::vector $plot time]
set settled 80e-9
set tank [measure::difference [rawfile::vector $plot v(tank_p)] [rawfile::vector $plot v(tank_n)]]

# device stress, over the whole run, on the netlist that was simulated
set models {sg13_lv_nmos sg13_lv_pmos}
set schematic [netlist::count [netlist::parse ip/vco_core.spice] vco_core $models]
set simulated [netlist::parse [measure::run_file run.sp]]
set scan [measure::terminal_stress $plot $simulated vco_core $models $schematic]

puts "note: scanned [dict get $scan devices] sg13_lv devices against $schematic in ip/vco_core.spice"
puts "note: largest sg13_lv terminal-pair voltage at [dict get $scan device], [dict get $scan from] to [dict get $scan to]"
measure::report f_mhz [expr {[measure::frequency $time $tank $settled] / 1e6}]
measure::report amp_v [expr {[measure::amplitude $time $tank $settled] / 2.0}]
measure::report lv_devices [dict get $scan devices] %d
measure::report vlv_max_v [dict get $scan worst]
