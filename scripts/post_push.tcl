source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot push.raw]
set time [rawfile::vector $plot time]
set settled 80e-9
set stop [lindex $time end]

set f_low [measure::frequency $time [rawfile::vector $plot tank_low] $settled]
set f_high [measure::frequency $time [rawfile::vector $plot tank_high] $settled]
set v_low [measure::mean $time [rawfile::vector $plot supply_low] $settled $stop]
set v_high [measure::mean $time [rawfile::vector $plot supply_high] $settled $stop]

# with both macros on one supply the difference is taken over the nominal 0.6 V step
set step [expr {$v_high - $v_low}]
if {abs($step) < 0.01} {
    set step 0.6
}
set pushing [expr {($f_high - $f_low) / $step / 1e3}]

measure::report f_low_mhz [expr {$f_low / 1e6}]
measure::report f_high_mhz [expr {$f_high / 1e6}]
measure::report pushing_signed_khz_v $pushing
measure::report pushing_khz_v [expr {abs($pushing)}]
