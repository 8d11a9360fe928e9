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

# CPU time of every ngspice run that the sign-off runs start, sampled from /proc every
# two seconds: utime and stime of each ngspice process, kept at their last reading, and
# the bench from its working folder build/signoff/NAME/spec/BENCH/...; a run that ends
# within two seconds of its start can be missed, so a bench's figure is a lower bound
set ticks [exec getconf CLK_TCK]
set samples {}
proc sample {} {
    global samples ticks
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $folder]
        if {[catch {
            set channel [open $folder/stat]
            set stat [read $channel]
            close $channel
        }]} {
            continue
        }
        # the command name may hold spaces: the fields after it start past the last ')'
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
        set name [string range $stat [expr {[string first "(" $stat] + 1}] [expr {[string last ")" $stat] - 1}]]
        if {$name ne "ngspice"} {
            continue
        }
        if {[catch {file readlink $folder/cwd} cwd]} {
            continue
        }
        # utime and stime are fields 14 and 15 of stat, 12 and 13 after the name
        set seconds [expr {([lindex $fields 11] + [lindex $fields 12]) / double($ticks)}]
        dict set samples $pid [list $cwd $seconds]
    }
}

# the CPU seconds of each run of each bench of configuration name, from the samples
proc bench_times {name} {
    global samples
    set totals {}
    dict for {pid sample} $samples {
        lassign $sample cwd seconds
        # the bench is the folder after spec, or the folder and its first subfolder
        # for other runs (faults)
        set parts [file split $cwd]
        set bench ""
        foreach index [lsearch -all -exact $parts $name] {
            if {[lindex $parts $index-1] ne "signoff" || [llength $parts] < $index + 3} {
                continue
            }
            if {[lindex $parts $index+1] eq "spec"} {
                set bench [lindex $parts $index+2]
            } else {
                set bench [join [lrange $parts $index+1 $index+2] /]
            }
        }
        if {$bench eq ""} {
            continue
        }
        dict lappend totals $bench $seconds
    }
    return $totals
}

# the configurations run side by side, so the drawn blocks' runs fill the cores
# that the whole macro's last long runs leave idle
# the drawn core and divider get two cores each beside the whole macro's full count,
# which oversubscribes the machine while they run but leaves no core idle once they
# are done
file mkdir build/signoff_logs
set cores [exec nproc]
set small {vco_core 2 div2 2}
set rest $cores
set running {}
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    set log build/signoff_logs/$name.log
    set jobs [expr {max(1, [dict exists $small $name] ? [dict get $small $name] : $rest)}]
    set channel [open |[list sh -c "signoff run $configuration -j $jobs > $log 2>&1"] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel]
    lappend running $configuration $name $log $channel
}

# the measurement tests run beside them, on what the sign-off runs leave of the cores,
# since most of their time is the logic bench's build
set tests_log build/signoff_logs/tests.log
set tests_channel [open |[list sh -c "tclsh tests/all.tcl > $tests_log 2>&1"] r]
fconfigure $tests_channel -blocking 0
fileevent $tests_channel readable [list finished $tests_channel]

set open_runs [expr {[llength $running] / 4 + 1}]
set statuses {}
proc finished {channel} {
    global open_runs statuses
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict set statuses $channel [list $status $message]
    incr open_runs -1
}
proc tick {} {
    global open_runs
    sample
    if {$open_runs > 0} {
        after 2000 tick
    }
}
tick
while {$open_runs > 0} {
    vwait open_runs
}
# prints a finished run's title and log, and a line when it failed
proc print_run {title log channel failure} {
    global statuses failed
    lassign [dict get $statuses $channel] status message
    puts $title
    set file [open $log]
    puts -nonewline [read $file]
    close $file
    if {$status} {
        puts "$failure: $message"
        set failed 1
    }
}
print_run "measurement tests" $tests_log $tests_channel "the measurement tests failed"
foreach {configuration name log channel} $running {
    print_run "signoff run $configuration" $log $channel "signoff run $configuration exited with an error"
    set totals [bench_times $name]
    puts "\nCPU time of each bench's ngspice runs, signoff/$name.toml (sampled every 2 s)"
    set sum 0.0
    foreach bench [lsort [dict keys $totals]] {
        set runs [dict get $totals $bench]
        set seconds [tcl::mathop::+ {*}$runs]
        set sum [expr {$sum + $seconds}]
        puts [format "  %-10s %8.0f s in %d runs" $bench $seconds [llength $runs]]
    }
    puts [format "  %-10s %8.0f s, %.1f min" total $sum [expr {$sum / 60.0}]]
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
