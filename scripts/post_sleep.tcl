source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot sleep.raw]
set time [rawfile::vector $plot time]
set stop [lindex $time end]
if {$stop < 5.19e-6} {
    error "the run stopped at $stop s, before the span after pd falls"
}

# pd edges
set pd [rawfile::vector $plot xbench.pd]
set half [expr {[measure::peak $time $pd] / 2.0}]
set rising [measure::crossings $time $pd $half rise]
set falling [measure::crossings $time $pd $half fall]
if {[llength $rising] != 1 || [llength $falling] != 1} {
    error "pd rose [llength $rising] and fell [llength $falling] times in the run"
}
# currents over the last 1 us of the sleep, ended 20 ns before pd falls so that its edge charge stays out
set to [expr {[lindex $falling 0] - 20e-9}]
set from [expr {$to - 1e-6}]
if {$from < [lindex $rising 0] + 3e-6} {
    error "pd fell [expr {$to - [lindex $rising 0]}] s after it rose, too early for the sleep window"
}

proc scaled {values factor} {
    lmap value $values {expr {$value * $factor}}
}

# supply currents into the macro's own pins, without the logic load
set vdd_current [scaled [rawfile::vector $plot i(v.xbench.vsupply)] -1e6]
set digital_current [measure::difference [scaled [rawfile::vector $plot i(v.xbench.vdigital)] -1e6] \
    [scaled [rawfile::vector $plot i(v.xbench.vlogic)] 1e6]]
set vdd_ua [measure::mean $time $vdd_current $from $to]
set vdd_dig_ua [measure::mean $time $digital_current $from $to]

# device stress from the start, across both pd edges, on the netlist that was simulated
set models {sg13_lv_nmos sg13_lv_pmos}
set schematic [netlist::parse {ip/bandgap.spice ip/regulator.spice ip/vco_core.spice ip/lo_buffer.spice
    ip/div2.spice ip/cml2cmos.spice ip/iq_buffer.spice}]
set simulated [netlist::parse [measure::run_file run.sp]]
set worst -1.0
set total 0
foreach cell {bandgap_cell regulator_cell vco_core lo_buffer div2 cml2cmos iq_buffer} {
    set scan [measure::terminal_stress $plot $simulated $cell $models [netlist::count $schematic $cell $models]]
    incr total [dict get $scan devices]
    if {[dict get $scan worst] > $worst} {
        set worst [dict get $scan worst]
        set where "[dict get $scan device], [dict get $scan from] to [dict get $scan to]"
    }
}
puts "note: largest sg13_lv terminal-pair voltage at $where"

measure::report sleep_current_ua [expr {$vdd_ua + $vdd_dig_ua}]
measure::report sleep_vdd_ua $vdd_ua
measure::report sleep_vdd_dig_ua $vdd_dig_ua
measure::report sleep_div_clk_v [measure::mean $time [rawfile::vector $plot xbench.div_clk] $from $to]
measure::report sleep_lv_devices $total %d
measure::report sleep_vlv_max_v $worst
