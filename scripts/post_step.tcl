source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot step.raw]
set time [rawfile::vector $plot time]
set tank [rawfile::vector $plot tank]

# the first window after a code change opens two reference cycles later and
# lasts 16, and its count is judged against the band's settled frequency
set step 30e-9
set reference 26e6
set open [expr {$step + 2.0 / $reference}]
set close [expr {$open + 16.0 / $reference}]
set window [measure::frequency $time $tank $open 0.0 $close]
set settled [measure::frequency $time $tank [expr {$close - 100e-9}] 0.0 $close]

measure::report f_window_mhz [expr {$window / 1e6}]
measure::report f_settled_mhz [expr {$settled / 1e6}]
measure::report step_error_counts [expr {abs($window - $settled) / 2.0 * 16.0 / $reference}]
