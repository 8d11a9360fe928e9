set start [clock milliseconds]
set failed 0

set configurations {}
foreach path [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configurations $path
    }
}
if {[llength $configurations] == 0} {
    puts "no configuration in signoff/"
    exit 1
}

# run seconds of each bench, from the times of its run files (every ngspice run is single-threaded)
proc bench_times {name} {
    set folder build/signoff/$name/spec
    set totals {}
    foreach deck [glob -nocomplain -directory $folder */*/run.sp] {
        set log [file join [file dirname $deck] run.log]
        if {![file exists $log]} {
            continue
        }
        set bench [lindex [file split $deck] end-2]
        set seconds [expr {[file mtime $log] - [file mtime $deck]}]
        dict incr totals $bench $seconds
        dict incr totals _runs_$bench 1
    }
    return $totals
}

foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    puts "signoff run $configuration"
    flush stdout
    set status [catch {exec signoff run $configuration >@ stdout 2>@ stderr} message]
    if {$status} {
        puts "signoff run $configuration exited with an error: $message"
        set failed 1
    }
    set totals [bench_times $name]
    puts "\nrun time of each bench, single thread, $configuration"
    set sum 0
    foreach bench [lsort [dict keys $totals]] {
        if {[string match _runs_* $bench]} {
            continue
        }
        set seconds [dict get $totals $bench]
        incr sum $seconds
        puts [format "  %-10s %6d s in %d runs" $bench $seconds [dict get $totals _runs_$bench]]
    }
    puts [format "  %-10s %6d s" total $sum]
}

puts "\nsignoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [string trimright [read $channel]]
    close $channel
} else {
    puts "signoff/pending is missing"
    set failed 1
}

puts [format "\nwall time of the sign-off runs: %.1f min" [expr {([clock milliseconds] - $start) / 60000.0}]]
exit $failed
