#!/usr/bin/env tclsh

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {log} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-30 end] \n]
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# tools and folders
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name the OpenROAD-flow-scripts flow folder"
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set config [file join $root flow config.mk]
set stage [file join ihp-sg13g2 gaurix_cal base]
set results [file join $work results $stage]
set reports [file join $work reports $stage]
set logs [file join $work logs $stage]

# a make above this one must not hand its job slots to the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# stock flow through the final report, then the kit's minimal deck
set flow_log [file join $work flow.log]
foreach target {finish drc} {
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 $target]
    if {[catch {exec {*}$command >>& $flow_log} message]} {
        puts stderr [log_tail $flow_log]
        fail "make $target failed, see $flow_log"
    }
}
foreach product {6_final.odb 6_final.gds} {
    if {![file isfile [file join $results $product]]} {
        fail "the flow wrote no $product"
    }
}

# timing, one corner per session
set env(GAURIX_RESULTS) $results
set env(GAURIX_SDC) [file join $root flow constraint.sdc]
set env(GAURIX_WORK) $work
set figures [dict create]
foreach corner {slow fast} {
    set env(GAURIX_CORNER) $corner
    set timing_log [file join $work timing_$corner.log]
    set command [list openroad -no_init -threads 2 -exit [file join $root flow timing.tcl]]
    if {[catch {exec {*}$command >& $timing_log} message]} {
        puts stderr [log_tail $timing_log]
        fail "timing at $corner failed, see $timing_log"
    }
    foreach line [split [read_text $timing_log] \n] {
        if {[regexp {^figure (.*)$} $line -> words]} {
            dict set figures {*}[lrange $words 0 end-1] [lindex $words end]
        }
        # read_sdc only warns when a name matches nothing, and the exception is lost
        if {[regexp {WARNING STA-\d+\] .*(not found|no valid objects)} $line]} {
            fail "the SDC names something that is not in the layout: $line"
        }
    }
}

set slack [dict create]
foreach corner {slow fast} {
    foreach check {setup hold} {
        if {![dict exists $figures $corner $check]} {
            fail "no $check slack was read at $corner"
        }
        set value [dict get $figures $corner $check]
        # an unconstrained design reads as a huge slack
        if {![string is double -strict $value] || abs($value) > 1e3} {
            fail "the $check slack at $corner reads '$value'"
        }
        dict set slack $corner $check $value
    }
}
foreach name {antenna cells die} {
    if {![dict exists $figures $name]} {
        fail "the timing session printed no $name"
    }
}

# Routing violations count three things: the detailed router's last DRC count,
# the nets that check_antennas flags on the final layout, and the kit's minimal
# deck on the final GDS. The deck's density rules are left out because they
# are judged over the whole chip or an 800 um window and are left to its fill.
set density_rules {
    AFil.g/g1 AFil.g2/g3 GFil.g LBE.i
    M1.j/k M2.j/k M3.j/k M4.j/k M5.j/k
    M1Fil.h/k M2Fil.h/k M3Fil.h/k M4Fil.h/k M5Fil.h/k
    TM1.c/d TM2.c/d
}

set route_metrics [json::json2dict [read_text [file join $logs 5_2_route.json]]]
if {![dict exists $route_metrics detailedroute__route__drc_errors]} {
    fail "5_2_route.json holds no detailed-routing DRC count"
}
set router_violations [dict get $route_metrics detailedroute__route__drc_errors]
if {![file isfile [file join $reports 5_route_drc.rpt]]} {
    fail "the detailed router wrote no DRC report"
}

set antenna_violations [dict get $figures antenna]

set deck_text [read_text [file join $reports 6_drc.lyrdb]]
if {![regexp {<items>} $deck_text]} {
    fail "the deck's report holds no item list"
}
set deck_violations 0
set density_violations 0
foreach {match rule} [regexp -all -inline {<category>'([^']*)'</category>} $deck_text] {
    if {$rule in $density_rules} {
        incr density_violations
    } else {
        incr deck_violations
    }
}

foreach value [list $router_violations $antenna_violations] {
    if {![string is integer -strict $value]} {
        fail "a violation count reads '$value'"
    }
}
set route_violations [expr {$router_violations + $antenna_violations + $deck_violations}]

# figures
set setup_slack [expr {min([dict get $slack slow setup], [dict get $slack fast setup])}]
set hold_slack [expr {min([dict get $slack slow hold], [dict get $slack fast hold])}]
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
puts "route_violations = $route_violations"

set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
set summary [list \
    [format "setup slack: %.4f ns slow, %.4f ns fast" [dict get $slack slow setup] [dict get $slack fast setup]] \
    [format "hold slack: %.4f ns slow, %.4f ns fast" [dict get $slack slow hold] [dict get $slack fast hold]] \
    "router violations $router_violations, antenna nets $antenna_violations, deck $deck_violations, density rules left to the chip $density_violations" \
    "cells [dict get $figures cells] without fill, die [join [dict get $figures die] { x }] um" \
    [format "run time %.1f min" $minutes]]
set channel [open [file join $work summary.txt] w]
puts $channel [join $summary \n]
close $channel
puts stderr [join $summary \n]
