source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot count.raw]
set time [rawfile::vector $plot time]
set tank [rawfile::vector $plot tank]
set gate [rawfile::vector $plot window]

set reference [measure::frequency $time [rawfile::vector $plot reference] 0 [expr {$::env(SIGNOFF_VDIG) / 2.0}]]
set open [lindex [measure::crossings $time $gate 0.5 rise] 0]
set close [lindex [measure::crossings $time $gate 0.5 fall] 0]
if {$open eq "" || $close eq ""} {
    error "the calibration window never opened and closed"
}

# the count as the reference domain captures it, one cycle after the window
set read_time [expr {$close + 60e-9}]
set count ""
foreach t $time value [rawfile::vector $plot count_value] {
    if {$t >= $read_time} {
        set count [expr {round($value)}]
        break
    }
}
if {$count eq ""} {
    error "the run ends before the count can be read"
}

# what an ideal counter would read over 16 reference cycles at the tank's own frequency
set frequency [measure::frequency $time $tank $open 0.0 $close]
set expected [expr {$frequency / 2.0 * 16.0 / $reference}]

measure::report count $count %d
measure::report count_expected $expected
measure::report f_gate_mhz [expr {$frequency / 1e6}]
measure::report amp_gate_v [expr {[measure::amplitude $time $tank $open [expr {$open + 20e-9}]] / 2.0}]
measure::report count_error [expr {abs($count - $expected)}]
