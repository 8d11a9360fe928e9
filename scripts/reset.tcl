#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build [file join $root build reset]
}
file mkdir $build
set image [file join $build gaurix_cal_reset_tb.vvp]
set log [file join $build build.log]
file delete -force $image

# build
set sources [list [file join $root rtl gaurix_cal.sv] [file join $root rtl gaurix_clock_gate.sv] [file join $root tb logic gaurix_cal_reset_tb.sv]]
if {[catch {exec iverilog -g2012 -s gaurix_cal_reset_tb -o $image {*}$sources >& $log}] || ![file exists $image]} {
    if {[file exists $log]} {
        set file [open $log]
        puts stderr [string range [read $file] end-3000 end]
        close $file
    }
    puts stderr "the reset test did not compile (log in $log)"
    exit 1
}

# run
if {[catch {exec vvp -n $image >@ stdout 2>@ stderr} message]} {
    puts stderr "the reset test did not run to its end: $message"
    exit 1
}
