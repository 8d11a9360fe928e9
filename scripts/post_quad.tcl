source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot quad.raw]
set time [rawfile::vector $plot time]
# the same settled span as the core bench
set settled 120e-9
set stop [lindex $time end]

proc differential {plot name} {
    measure::difference [rawfile::vector $plot ${name}_p] [rawfile::vector $plot ${name}_n]
}
set tank [rawfile::vector $plot tank]
set in_phase [differential $plot i]
set quadrature [differential $plot q]

# image rejection
set pair [measure::quadrature $time $in_phase $quadrature $settled]
measure::report irr_db [dict get $pair irr_db]
measure::report iq_error_deg [dict get $pair error_deg]
measure::report iq_gain_db [dict get $pair gain_db]

# division against the tank, i over the whole cycles of the quadrature reading
set f_tank [measure::frequency $time $tank $settled]
set errors {}
foreach divided [list [dict get $pair frequency] [measure::frequency $time $quadrature $settled]] {
    lappend errors [expr {abs(2.0 * $divided / $f_tank - 1.0) * 100.0}]
}
measure::report iq_freq_error_pct [lindex [measure::worst $errors max] 1]

# amplitude at the mixers
set amplitudes {}
foreach name {i_p i_n q_p q_n} {
    lappend amplitudes [measure::amplitude $time [rawfile::vector $plot $name] $settled]
}
measure::report iq_amp_min_v [lindex [measure::worst $amplitudes min] 1]

# supply and rail
measure::report idd_quad_ma [expr {[measure::mean $time [rawfile::vector $plot supply] $settled $stop] * 1e3}]
measure::report idd_dig_quad_ma [expr {[measure::mean $time [rawfile::vector $plot digital] $settled $stop] * 1e3}]
measure::report rail_load_ma [expr {[measure::mean $time [rawfile::vector $plot rail_load] $settled $stop] * 1e3}]
