# writes the raw files that the measurement tests read

proc raw_header {plotname flags names points format} {
    set text "Title: measurement test\nDate: none\nPlotname: $plotname\nFlags: $flags\n"
    append text "No. Variables: [llength $names]\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$index == 0 ? "time" : "voltage"}]\n"
        incr index
    }
    append text "$format:\n"
    return $text
}

# columns is a list of vectors, time first
proc write_binary_raw {path names columns} {
    set points [llength [lindex $columns 0]]
    set channel [open $path wb]
    puts -nonewline $channel [raw_header "Transient Analysis" real $names $points Binary]
    for {set point 0} {$point < $points} {incr point} {
        foreach column $columns {
            puts -nonewline $channel [binary format q [lindex $column $point]]
        }
    }
    close $channel
}

proc write_ascii_raw {path names columns} {
    set points [llength [lindex $columns 0]]
    set channel [open $path w]
    puts -nonewline $channel [raw_header "Transient Analysis" real $names $points Values]
    for {set point 0} {$point < $points} {incr point} {
        set first 1
        foreach column $columns {
            if {$first} {
                puts $channel " $point\t[format %.15e [lindex $column $point]]"
                set first 0
            } else {
                puts $channel "\t[format %.15e [lindex $column $point]]"
            }
        }
        puts $channel ""
    }
    close $channel
}

# a sine of frequency and amplitude, sampled with a step that is not a divisor of its period
proc sine_columns {frequency amplitude offset stop step} {
    set time {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend time $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t)}]
    }
    return [list $time $values]
}
