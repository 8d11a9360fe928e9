source [file join [file dirname [info script]] measure.tcl]

set config signoff/gaurix.toml
set corners typ
set bench [lindex $argv 0]
set arguments [lrange $argv 1 end]

# columns of a sweep's table; other benches show every figure
set table_columns {
    core {f_mid_mhz amp_v vrail_v idd_ma}
}

while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --config {
            set arguments [lassign $arguments config]
        }
        --corners {
            set arguments [lassign $arguments corners]
            if {$corners eq "all"} {
                set corners typ,slow_hot,slow_cold,fast_cold
            }
        }
        --sweep {
            set arguments [lassign $arguments name first last]
            set values {}
            for {set value $first} {$value <= $last} {incr value} {
                lappend values $value
            }
            set sweep [list $name $values]
        }
        default {
            error "unknown option $option"
        }
    }
}
if {[info exists ::env(CORNER)] && $::env(CORNER) ne "" && $corners eq "typ" && $bench ne "core"} {
    set corners $::env(CORNER)
}
set jobs [expr {[info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : [exec nproc]}]

if {![info exists sweep]} {
    if {[catch {exec signoff sim $config $bench --corner $corners -j $jobs >@ stdout 2>@ stderr} message]} {
        puts stderr "signoff sim $bench failed: $message"
        exit 1
    }
    exit 0
}

# output of signoff sim, nominal devices only; a failed command is kept in the output
proc simulate {bench corners jobs extra} {
    global config
    catch {exec signoff sim $config $bench --corner $corners -j $jobs --samples 0 {*}$extra 2>@1} output
    return $output
}

# figures of every run of the last signoff sim, added by corner and value
proc collect {found bench corners name values} {
    foreach corner [split $corners ,] {
        foreach value $values {
            set log build/signoff/gaurix.sim.$bench/spec/$bench/${corner}_${name}_$value.0/post.log
            set figures {}
            if {[file exists $log]} {
                set channel [open $log]
                set figures [measure::figures [read $channel]]
                close $channel
            }
            dict set found $corner $value $figures
        }
    }
    return $found
}

# the bench's rows hold at the deck's own value of the swept parameter, so that point
# runs apart and signoff's verdict there is the sweep's; the other points give figures only
lassign $sweep name values
set judged ""
set channel [open tb/$bench.spice]
if {[regexp -line -nocase "^\\.param\\s.*\\m$name\\s*=\\s*(\\d+)\\M" [read $channel] -> default]
        && $default in $values} {
    set judged $default
}
close $channel

set others [lsearch -all -inline -exact -not $values $judged]
set figures {}
if {[llength $others]} {
    simulate $bench $corners $jobs [list --at $name=[join $others ,]]
    set figures [collect $figures $bench $corners $name $others]
}
set verdict 0
if {$judged ne ""} {
    set output [simulate $bench $corners $jobs [list --at $name=$judged]]
    set figures [collect $figures $bench $corners $name $judged]
    # signoff sim exits 0 with a row missed, so its printed verdict is read
    set rows [regexp -all -line {^row \S+, } $output]
    set met [regexp -all -line {^row \S+, met\M} $output]
    set verdict [expr {$rows == 0 || $met < $rows}]
}

# table
set failed 0
foreach corner [split $corners ,] {
    set columns {}
    if {[dict exists $table_columns $bench]} {
        set columns [dict get $table_columns $bench]
    } else {
        foreach value $values {
            foreach figure [dict keys [dict get $figures $corner $value]] {
                if {$figure ni $columns} {
                    lappend columns $figure
                }
            }
        }
    }
    puts "\n$bench at $corner, by $name"
    puts [format "%6s[string repeat { %12s} [llength $columns]]" $name {*}$columns]
    foreach value $values {
        set row [dict get $figures $corner $value]
        if {[dict size $row] == 0} {
            puts [format "%6s  no figures (build/signoff/gaurix.sim.$bench/spec/$bench/${corner}_${name}_$value.0)" $value]
            set failed 1
            continue
        }
        set cells {}
        foreach column $columns {
            lappend cells [expr {[dict exists $row $column] ? [dict get $row $column] : "-"}]
        }
        puts [format "%6s[string repeat { %12s} [llength $columns]]" $value {*}$cells]
    }
}

if {$judged ne ""} {
    puts "\nsignoff at $name=$judged"
    puts $output
}
exit [expr {$failed || $verdict}]
