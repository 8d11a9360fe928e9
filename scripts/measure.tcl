source [file join [file dirname [info script]] rawfile.tcl]

namespace eval measure {}

proc measure::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "vectors of unequal length"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# times where v crosses level, linearly interpolated
# edge is rise, fall or both
proc measure::crossings {time values level {edge rise} {from 0.0} {to Inf}} {
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not $edge"
    }
    set result {}
    set previous_time ""
    foreach t $time v $values {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$v < $level}]
            if {$below_before != $below_now} {
                set rising $below_before
                if {$edge eq "both" || ($edge eq "rise") == $rising} {
                    set crossing [expr {$previous_time + ($level - $previous_value)
                        * ($t - $previous_time) / ($v - $previous_value)}]
                    if {$crossing >= $from && $crossing <= $to} {
                        lappend result $crossing
                    }
                }
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $result
}

# frequency over whole cycles between the first and last rising crossing after from
proc measure::frequency {time values from {level 0.0} {to Inf}} {
    set edges [crossings $time $values $level rise $from $to]
    if {[llength $edges] < 3} {
        error "too few rising crossings of $level after $from s to measure a frequency ([llength $edges])"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# half the peak-to-peak value after from
proc measure::amplitude {time values from {to Inf}} {
    set high -Inf
    set low Inf
    foreach t $time v $values {
        if {$t >= $from && $t <= $to} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    if {$high == -Inf} {
        error "no points after $from s"
    }
    return [expr {($high - $low) / 2.0}]
}

# largest value after from
proc measure::peak {time values {from 0.0}} {
    set high -Inf
    foreach t $time v $values {
        if {$t >= $from} {
            set high [expr {max($high, $v)}]
        }
    }
    if {$high == -Inf} {
        error "no points after $from s"
    }
    return $high
}

# time-weighted mean from from to to
proc measure::mean {time values from to} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach t $time v $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($t, $to)}]
            if {$stop > $start} {
                set middle [expr {($start + $stop) / 2.0}]
                set fraction [expr {($middle - $previous_time) / ($t - $previous_time)}]
                set value [expr {$previous_value + $fraction * ($v - $previous_value)}]
                set area [expr {$area + $value * ($stop - $start)}]
                set span [expr {$span + $stop - $start}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    if {$span <= 0} {
        error "no points between $from and $to s"
    }
    return [expr {$area / $span}]
}

# the worst of a list of values: its index and value
# direction is max (largest is worst) or min (smallest is worst)
proc measure::worst {values direction} {
    if {$direction ni {max min}} {
        error "direction must be max or min, not $direction"
    }
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    set best_index 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$value is not a number"
        }
        if {($direction eq "max" && $value > $best) || ($direction eq "min" && $value < $best)} {
            set best $value
            set best_index $index
        }
        incr index
    }
    return [list $best_index $best]
}

# the raw files that a run wrote, read once each
proc measure::plot {name} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [rawfile::read [file join $directory $name]]
}

# the figures that a run printed as "name = number" lines
proc measure::figures {text} {
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc measure::report {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}
