source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot warm.raw]
set time [rawfile::vector $plot time]
set awake [rawfile::vector $plot awake]
set warm [rawfile::vector $plot warm]
set stop [lindex $time end]

# the wake from the pd waveform, ready 98.75 reference periods after it
set sleep [rawfile::vector $plot sleep]
set level [expr {[measure::peak $time $sleep] / 2.0}]
set falls [measure::crossings $time $sleep $level fall]
if {[llength $falls] != 1} {
    error "expected one falling pd edge, found [llength $falls]"
}
set wake [lindex $falls 0]
set ready [expr {$wake + 98.75 / 26e6}]
if {$ready + 200e-9 > $stop} {
    error "the run ends [format %.0f [expr {($stop - $ready) * 1e9}]] ns after the ready time, short of the 200 ns span"
}

# frequency against time after the wake's kick, past the span read
set kick [expr {$wake + 0.8e-6}]
for {set from [expr {$kick + 100e-9}]} {$from + 100e-9 <= $stop + 1e-12} {set from [expr {$from + 250e-9}]} {
    set to [expr {$from + 100e-9}]
    puts [format "note: %.2f to %.2f us after pd fell: awake %.4f MHz, warm %.4f MHz" \
        [expr {($from - $wake) * 1e6}] [expr {($to - $wake) * 1e6}] \
        [expr {[measure::frequency $time $awake $from 0.0 $to] / 1e6}] \
        [expr {[measure::frequency $time $warm $from 0.0 $to] / 1e6}]]
}

set to [expr {$ready + 200e-9}]
set f_awake [measure::frequency $time $awake $ready 0.0 $to]
set f_warm [measure::frequency $time $warm $ready 0.0 $to]
measure::report f_awake_mhz [expr {$f_awake / 1e6}]
measure::report f_warm_mhz [expr {$f_warm / 1e6}]
measure::report warm_error_khz [expr {($f_warm - $f_awake) / 1e3}]
measure::report rail_awake_v [measure::mean $time [rawfile::vector $plot awake_rail] $ready $to]
measure::report rail_warm_v [measure::mean $time [rawfile::vector $plot warm_rail] $ready $to]

# the divider of the woken macro must run again
set divided [rawfile::vector $plot divided]
set edges [measure::crossings $time $divided [expr {[measure::peak $time $divided $ready] / 2.0}] rise $ready $to]
measure::report warm_div_edges [llength $edges] %d
