package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]

# the logic through d_cosim with bench clocks: div_clk 457.04 MHz, target 282, settle 96 then 12
proc smoke_figures {} {
    global root
    set here [pwd]
    cd $root
    set status [catch {exec ngspice -b tests/cases/cosim_smoke.spice 2>@1} output]
    cd $here
    if {$status} {
        error "the smoke deck failed: [string range $output end-400 end]"
    }
    set figures [measure::figures $output]
    foreach name {first_count_1 fast_fall_1_us done_1_us first_count_2 fast_fall_2_us done_2_us range_error_1 range_error_2} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "the smoke deck printed no number for $name"
        }
    }
    return $figures
}

set figures [smoke_figures]

test window_count {a window counts 16 / 26 MHz of a 457.04 MHz div_clk within one count} -body {
    expr {abs([dict get $figures first_count_1] - 281.26) <= 1.0}
} -result 1

test window_count_short_settle {the same count after a short settle} -body {
    expr {abs([dict get $figures first_count_2] - 281.26) <= 1.0}
} -result 1

test bypass_settle_96 {fast_start falls 64 reference cycles after reset release with settle 96} -body {
    set cycles [expr {[dict get $figures fast_fall_1_us] * 26.0}]
    expr {$cycles >= 64 && $cycles <= 68}
} -result 1

test bypass_settle_12 {fast_start falls at once with settle 12, where settle minus 32 would wrap} -body {
    expr {[dict get $figures fast_fall_2_us] * 26.0 <= 4}
} -result 1

test done_deadline {calibration is done within 10 us of reset release} -body {
    list [expr {[dict get $figures done_1_us] < 10}] [expr {[dict get $figures done_2_us] < 10}]
} -result {1 1}

test no_false_range_error {a search that ends at code 0 with its count not below the target raises no range_error} -body {
    list [dict get $figures range_error_1] [dict get $figures range_error_2]
} -result {0 0}

cleanupTests
