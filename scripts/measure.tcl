source [file join [file dirname [info script]] rawfile.tcl]
source [file join [file dirname [info script]] netlist.tcl]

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

# the pieces of a piecewise-linear signal between from and to: start, stop and the
# values at both, the ends of a piece cut where it crosses from or to
proc measure::pieces {time values from to} {
    set found {}
    set previous_time ""
    foreach t $time v $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($t, $to)}]
            if {$stop > $start} {
                set slope [expr {($v - $previous_value) / ($t - $previous_time)}]
                lappend found $start $stop [expr {$previous_value + $slope * ($start - $previous_time)}] \
                    [expr {$previous_value + $slope * ($stop - $previous_time)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    if {[llength $found] == 0} {
        error "no points between $from and $to s"
    }
    return $found
}

# time-weighted mean from from to to
proc measure::mean {time values from to} {
    set area 0.0
    set span 0.0
    foreach {start stop first last} [pieces $time $values $from $to] {
        set area [expr {$area + ($first + $last) / 2.0 * ($stop - $start)}]
        set span [expr {$span + $stop - $start}]
    }
    return [expr {$area / $span}]
}

# amplitude and phase of the fundamental at frequency over from to to, trapezoidal
proc measure::fundamental {time values frequency from to} {
    set pi [expr {acos(-1)}]
    set in_phase 0.0
    set quadrature 0.0
    set span 0.0
    foreach {start stop first last} [pieces $time $values $from $to] {
        foreach edge [list $start $stop] value [list $first $last] {
            set angle [expr {2 * $pi * $frequency * $edge}]
            set in_phase [expr {$in_phase + 0.5 * ($stop - $start) * $value * cos($angle)}]
            set quadrature [expr {$quadrature + 0.5 * ($stop - $start) * $value * sin($angle)}]
        }
        set span [expr {$span + $stop - $start}]
    }
    set real [expr {2 * $in_phase / $span}]
    set imaginary [expr {2 * $quadrature / $span}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($real, $imaginary) * 180 / $pi}]]
}

# gain ratio, phase and image rejection of a quadrature pair over whole cycles of i after from
# phase_deg is how far q leads i, error_deg its distance from the nearer of +90 and -90 degrees
proc measure::quadrature {time i q from} {
    set edges [crossings $time $i 0.0 rise $from]
    if {[llength $edges] < 3} {
        error "too few rising crossings of i after $from s for a quadrature reading ([llength $edges])"
    }
    set start [lindex $edges 0]
    set stop [lindex $edges end]
    set frequency [expr {([llength $edges] - 1) / ($stop - $start)}]
    lassign [fundamental $time $i $frequency $start $stop] amplitude_i phase_i
    lassign [fundamental $time $q $frequency $start $stop] amplitude_q phase_q
    if {$amplitude_i <= 0 || $amplitude_q <= 0} {
        error "no fundamental in i or q"
    }
    set lead [expr {$phase_q - $phase_i}]
    while {$lead > 180} {set lead [expr {$lead - 360}]}
    while {$lead <= -180} {set lead [expr {$lead + 360}]}
    set error [expr {$lead >= 0 ? $lead - 90 : $lead + 90}]
    set gain [expr {$amplitude_q / $amplitude_i}]
    set cosine [expr {cos($error * acos(-1) / 180)}]
    set irr [expr {10 * log10((1 + 2 * $gain * $cosine + $gain ** 2) / (1 - 2 * $gain * $cosine + $gain ** 2))}]
    return [dict create frequency $frequency amplitude_i $amplitude_i amplitude_q $amplitude_q \
        gain_db [expr {20 * log10($gain)}] phase_deg $lead error_deg $error irr_db $irr cycles [expr {[llength $edges] - 1}]]
}

# largest distance from a level from a time to the end of a waveform
proc measure::departure {time values level from} {
    if {[llength $time] == 0 || $from > [lindex $time end]} {
        error "the waveform ends before [format %.4g $from] s"
    }
    set worst 0.0
    foreach t $time value $values {
        if {$t >= $from} {
            set worst [expr {max($worst, abs($value - $level))}]
        }
    }
    return $worst
}

# the times of the one rising and the one falling edge of a control pulse after a time,
# at half the pulse's peak; any other count of edges fails
proc measure::pulse {time values from} {
    set level [expr {[measure::peak $time $values] / 2.0}]
    set rising [measure::crossings $time $values $level rise $from]
    set falling [measure::crossings $time $values $level fall $from]
    if {[llength $rising] != 1 || [llength $falling] != 1} {
        error "expected one rising and one falling edge after $from s, found [llength $rising] and [llength $falling]"
    }
    return [list [lindex $rising 0] [lindex $falling 0]]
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

# a file of the run folder
proc measure::run_file {name} {
    set directory [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [file join $directory $name]
}

# the raw files that a run wrote, read once each
proc measure::plot {name} {
    return [rawfile::read [run_file $name]]
}

# largest voltage across any terminal pair of the devices of models, in every instance of cell
# in the simulated netlist; an instance with fewer such devices than minimum, or a terminal
# that the run did not save, is an error
proc measure::terminal_stress {plot netlist cell models minimum} {
    set paths [netlist::find_instances $netlist $cell]
    if {[llength $paths] == 0} {
        error "the netlist holds no instance of $cell"
    }
    set points [llength [rawfile::vector $plot time]]
    set vectors [dict create 0 [lrepeat $points 0.0]]
    set missing {}
    set pairs {}
    set counts {}
    set total 0
    foreach path $paths {
        set instance [join [lmap step $path {lindex $step 0}] .]
        set devices [netlist::devices $netlist $path $models]
        if {[llength $devices] < $minimum} {
            error "$instance holds [llength $devices] devices of [join $models {, }], fewer than the $minimum of the schematic"
        }
        dict set counts $instance [llength $devices]
        incr total [llength $devices]

        foreach device $devices {
            lassign $device name terminals
            foreach node $terminals {
                if {![dict exists $vectors $node]} {
                    if {[catch {rawfile::vector $plot $node} values]} {
                        lappend missing $node
                        dict set vectors $node {}
                    } else {
                        dict set vectors $node $values
                    }
                }
            }
            for {set i 0} {$i < [llength $terminals]} {incr i} {
                for {set j [expr {$i + 1}]} {$j < [llength $terminals]} {incr j} {
                    set a [lindex $terminals $i]
                    set b [lindex $terminals $j]
                    if {$a ne $b && ![dict exists $pairs "$a $b"] && ![dict exists $pairs "$b $a"]} {
                        dict set pairs "$a $b" $name
                    }
                }
            }
        }
    }
    if {[llength $missing]} {
        error "terminals without a saved vector: [join [lrange [lsort $missing] 0 9] {, }] ([llength $missing] in all)"
    }
    if {[dict size $pairs] == 0} {
        error "the devices of [join $models {, }] have no terminal pairs to scan"
    }

    set worst -1.0
    dict for {pair name} $pairs {
        lassign $pair a b
        foreach x [dict get $vectors $a] y [dict get $vectors $b] {
            set across [expr {abs($x - $y)}]
            if {$across > $worst} {
                set worst $across
                set where [list $name $a $b]
            }
        }
    }
    lassign $where device from to
    return [dict create devices $total instances $counts worst $worst device $device from $from to $to]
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
