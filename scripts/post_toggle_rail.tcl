source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot toggle_rail.raw]
set time [rawfile::vector $plot time]
set rail [rawfile::vector $plot rail]
set supply [rawfile::vector $plot supply]
set enable [rawfile::vector $plot enable]
set from 30e-9

lassign [measure::pulse $time $enable $from] rise fall

# each ramp must have ended before the next edge and before the end of the run, so that
# the rail has seen the whole step of both tails
set before [measure::mean $time $supply [expr {$rise - 10e-9}] $rise]
set on [measure::mean $time $supply [expr {$fall - 10e-9}] $fall]
set step [expr {$on - $before}]
set stop [lindex $time end]
foreach {what at} [list "before quad_en falls" $fall "at the end of the run" $stop] {
    set late [measure::mean $time $supply [expr {$at - 30e-9}] $at]
    set early [measure::mean $time $supply [expr {$at - 90e-9}] [expr {$at - 60e-9}]]
    if {abs($late - $early) > 0.02 * abs($step)} {
        error [format "the tail current still moves %.3f mA in 60 ns %s, against a %.3f mA step" \
            [expr {($late - $early) * 1e3}] $what [expr {$step * 1e3}]]
    }
}

puts [format "note: quad_en up at %.1f ns and down at %.1f ns, both tails %.3f mA" \
    [expr {$rise * 1e9}] [expr {$fall * 1e9}] [expr {$step * 1e3}]]
measure::report rail_max_v [measure::peak $time $rail $from]
measure::report rail_min_v [expr {-[measure::peak $time [lmap value $rail {expr {-$value}}] $from]}]
measure::report step_ma [expr {$step * 1e3}]
