#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build [file join $root build logic]
}
set band_table [file join $root tb logic band_table.txt]
if {[llength $argv] > 0} {
    set band_table [file normalize [lindex $argv 0]]
}

set objects [file join $build obj]
file delete -force $objects
file mkdir $objects
set log [file join $build build.log]

# build
set sources [list [file join $root rtl gaurix_cal.sv] [file join $root rtl gaurix_clock_gate.sv] [file join $root tb logic gaurix_cal_tb.sv]]
set options [list --binary --timing --no-sched-zero-delay -O2 -CFLAGS -O2 -j 2 \
    --Mdir $objects --top-module gaurix_cal_tb -o gaurix_cal_tb]
set start [clock milliseconds]
if {[catch {exec verilator {*}$options {*}$sources >& $log}]} {
    if {[file exists $log]} {
        set file [open $log]
        puts stderr [string range [read $file] end-3000 end]
        close $file
    }
    puts stderr "the logic bench did not build (log in $log)"
    exit 1
}
puts [format "logic bench built in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
flush stdout

# run
set start [clock milliseconds]
if {[catch {exec [file join $objects gaurix_cal_tb] +band_table=$band_table >@ stdout 2>@ stderr} message]} {
    puts stderr "the logic bench did not run to its end: $message"
    exit 1
}
puts [format "logic bench ran in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
