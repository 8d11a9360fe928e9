set corners tb/crossing_corners.toml
set jobs 2

# bench and the block it stands for, in run order
set benches {
    bgstab   bandgap
    startup  {bandgap, regulator}
    rail     {bandgap, regulator}
    line     {bandgap, regulator}
    regstab  regulator
    alone    vco_core
    core     {lo_buffer, div2, cml2cmos}
    quad     {iq_buffer, div2}
    sleep    {bandgap, regulator, cml2cmos}
    leakage  gaurix_cal
}

# the core-alone bench lives in the drawn core's own configuration
proc configuration {bench} {
    expr {$bench eq "alone" ? "tb/crossings_core.toml" : "tb/crossings.toml"}
}

if {[llength $argv]} {
    set chosen {}
    foreach bench $argv {
        if {[dict exists $benches $bench]} {
            dict set chosen $bench [dict get $benches $bench]
        } else {
            dict set chosen $bench -
        }
    }
    set benches $chosen
}

# crossing names, in the order of the configuration
set crossings {}
set channel [open $corners]
set in_corner 0
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        set in_corner [expr {$line eq {[[corner]]}}]
    } elseif {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
        lappend crossings $name
    }
}
close $channel
if {[llength $crossings] == 0} {
    puts "no \[\[corner\]\] in $corners"
    exit 1
}

file mkdir build/crossings
set failed 0
set lines {}
puts [format "%-16s %-9s %-20s %-20s %12s %-8s %s" crossing bench block row worst unit result]
foreach crossing $crossings {
    dict for {bench block} $benches {
        set log build/crossings/$crossing.$bench.log
        set command [list signoff sim [configuration $bench] $bench --corner $crossing --samples 0 -j $jobs]
        set status [catch {exec {*}$command >& $log}]
        set channel [open $log]
        set output [read $channel]
        close $channel

        # signoff's own verdict on each row of the bench at this crossing
        set found {}
        set missed 0
        foreach line [split $output \n] {
            if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict detail]} {
                set value -
                set unit ""
                if {[regexp {^(met|missed)( on the \S+)?$} $verdict -> verdict]} {
                    regexp {^(\S+) ([^ ;(]*)} $detail -> value unit
                }
                if {$verdict ne "met"} {
                    set missed 1
                }
                lappend found [format "%-16s %-9s %-20s %-20s %12s %-8s %s" \
                    $crossing $bench $block $row $value $unit $verdict]
            }
        }
        if {[llength $found] == 0} {
            lappend found [format "%-16s %-9s %-20s %s" $crossing $bench $block "no row judged, see $log"]
            set missed 1
        } elseif {$status && !$missed} {
            lappend found [format "%-16s %-9s %-20s %s" $crossing $bench $block "signoff sim failed, see $log"]
            set missed 1
        }
        if {$missed} {
            set failed 1
        }
        foreach line $found {
            puts $line
            lappend lines $line
        }
        flush stdout
    }
}

set missed_rows [llength [lsearch -all -not -regexp $lines { met$}]]
puts "\n[llength $lines] lines from [llength $crossings] crossings of $corners, $missed_rows not met"
exit $failed
