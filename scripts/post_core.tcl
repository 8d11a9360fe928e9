source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot core.raw]
set time [rawfile::vector $plot time]
set tank [rawfile::vector $plot tank]
# the varactor bias settles with a time constant of about 30 ns when cold, so the
# span starts four of those after the kick (20 ns slices to 600 ns in the design notes)
set settled 120e-9
set stop [lindex $time end]

set frequency [measure::frequency $time $tank $settled]
measure::report f_mid_mhz [expr {$frequency / 1e6}]
measure::report amp_v [expr {[measure::amplitude $time $tank $settled] / 2.0}]
measure::report vrail_v [measure::mean $time [rawfile::vector $plot rail] $settled $stop]
measure::report idd_ma [expr {[measure::mean $time [rawfile::vector $plot supply] $settled $stop] * 1e3}]
measure::report idd_dig_ma [expr {[measure::mean $time [rawfile::vector $plot digital] $settled $stop] * 1e3}]

# divider, over the same settled span
set divided [measure::frequency $time [rawfile::vector $plot divided] $settled [expr {$::env(SIGNOFF_VDIG) / 2.0}]]
measure::report f_div_mhz [expr {$divided / 1e6}]
measure::report div_ratio_error_pct [expr {abs(2.0 * $divided - $frequency) / $frequency * 100.0}]
