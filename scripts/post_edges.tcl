source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot edges.raw]
set time [rawfile::vector $plot time]
set settled 80e-9

proc tank {plot name} {
    measure::difference [rawfile::vector $plot ${name}_p] [rawfile::vector $plot ${name}_n]
}
set f_high [measure::frequency $time [tank $plot high] $settled]
set f_low [measure::frequency $time [tank $plot low] $settled]
set f_swing [measure::frequency $time [tank $plot swing] $settled]

# device stress, over the whole run, on the netlist that was simulated
set models {sg13_lv_nmos sg13_lv_pmos}
set schematic [netlist::count [netlist::parse ip/vco_core.spice] vco_core $models]
set simulated [netlist::parse [measure::run_file run.sp]]
set scan [measure::terminal_stress $plot $simulated vco_core $models $schematic]

set counts {}
dict for {instance count} [dict get $scan instances] {
    lappend counts "$count in $instance"
}
puts "note: scanned [join $counts {, }] against $schematic sg13_lv devices in ip/vco_core.spice"
puts "note: largest sg13_lv terminal-pair voltage at [dict get $scan device], [dict get $scan from] to [dict get $scan to]"
measure::report f_high_mhz [expr {$f_high / 1e6}]
measure::report f_low_mhz [expr {$f_low / 1e6}]
measure::report f_swing_mhz [expr {$f_swing / 1e6}]
measure::report amp_high_v [expr {[measure::amplitude $time [tank $plot high] $settled] / 2.0}]
measure::report amp_low_v [expr {[measure::amplitude $time [tank $plot low] $settled] / 2.0}]
measure::report amp_swing_v [expr {[measure::amplitude $time [tank $plot swing] $settled] / 2.0}]
measure::report lv_devices [dict get $scan devices] %d
measure::report vlv_max_v [dict get $scan worst]
