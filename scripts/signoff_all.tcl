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

# run seconds of each bench, from the times of its run files: a deck's run is one
# single-threaded ngspice, a command's run holds up to two simulations at once
proc bench_times {name} {
    set folder build/signoff/$name/spec
    set totals {}
    foreach start [concat [glob -nocomplain -directory $folder */*/run.sp] [glob -nocomplain -directory $folder */*/command.log.cmd]] {
        set log [file join [file dirname $start] [expr {[file tail $start] eq "run.sp" ? "run.log" : "command.log"}]]
        if {![file exists $log]} {
            continue
        }
        set bench [lindex [file split $start] end-2]
        set seconds [expr {[file mtime $log] - [file mtime $start]}]
        dict incr totals $bench $seconds
        dict incr totals _runs_$bench 1
    }
    return $totals
}

# the configurations run side by side, so the drawn core's runs fill the cores
# that the whole macro's last long runs leave idle
# the drawn core gets two cores beside the whole macro's full count, which
# oversubscribes the machine while both run but leaves no core idle once the
# drawn core is done
file mkdir build/signoff_logs
set cores [exec nproc]
set small {vco_core 2}
set rest $cores
set running {}
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    set log build/signoff_logs/$name.log
    set jobs [expr {max(1, [dict exists $small $name] ? [dict get $small $name] : $rest)}]
    set channel [open |[list sh -c "signoff run $configuration -j $jobs > $log 2>&1"] r]
    lappend running $configuration $name $log $channel
}
foreach {configuration name log channel} $running {
    read $channel
    set status [catch {close $channel} message]
    puts "signoff run $configuration"
    set file [open $log]
    puts -nonewline [read $file]
    close $file
    if {$status} {
        puts "signoff run $configuration exited with an error: $message"
        set failed 1
    }
    set totals [bench_times $name]
    puts "\nrun time of each bench, signoff/$name.toml"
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
