source [file join [file dirname [info script]] measure.tcl]

# the varactor bias settles with a time constant of about 30 ns when cold,
# so the span starts four of those after the kick
set settled 120e-9
foreach end {cold hot} {
    set plot [measure::plot drift_$end.raw]
    set frequency($end) [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot tank] $settled]
    measure::report f_${end}_mhz [expr {$frequency($end) / 1e6}]
}
measure::report drift_mhz [expr {abs($frequency(hot) - $frequency(cold)) / 1e6}]
