namespace eval rawfile {}

# read the first plot of an ngspice raw file, binary or ascii
# returns a dict with plotname, flags, names and data (name -> list of values);
# a complex plot keeps the real parts only
proc rawfile::read {path} {
    if {![file isfile $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path rb]
    set content [::read $channel]
    close $channel

    set header {}
    set offset 0
    set format ""
    while {1} {
        set end [string first "\n" $content $offset]
        if {$end < 0} {
            error "raw file $path ends inside its header"
        }
        set line [string trimright [string range $content $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
        lappend header $line
        if {[llength $header] > 100000} {
            error "raw file $path has no data section"
        }
    }

    set fields {}
    set names {}
    set in_variables 0
    foreach line $header {
        if {$in_variables} {
            set words [regexp -inline -all {\S+} $line]
            if {[llength $words] < 3 || ![string is integer -strict [lindex $words 0]]} {
                error "raw file $path has an unreadable variable line: $line"
            }
            if {[lindex $words 0] != [llength $names]} {
                error "raw file $path numbers its variables out of order"
            }
            lappend names [lindex $words 1]
            continue
        }
        if {$line eq "Variables:"} {
            set in_variables 1
            continue
        }
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "raw file $path has no '$key' line"
        }
    }
    set count [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {![string is integer -strict $count] || ![string is integer -strict $points] || $count < 1 || $points < 1} {
        error "raw file $path gives no usable size"
    }
    if {[llength $names] != $count} {
        error "raw file $path lists [llength $names] variables, not $count"
    }
    set complex [expr {[string first complex [dict get $fields Flags]] >= 0}]
    set width [expr {$complex ? 2 : 1}]

    if {$format eq "Binary:"} {
        set expected [expr {$points * $count * $width * 8}]
        set available [expr {[string length $content] - $offset}]
        if {$available != $expected} {
            error "raw file $path holds $available data bytes, not $expected"
        }
        binary scan $content @${offset}q* values
    } else {
        set values {}
        foreach word [regexp -inline -all {\S+} [string range $content $offset end]] {
            if {[string is integer -strict $word] && [llength $values] % ($count * $width) == 0
                    && [string first . $word] < 0} {
                continue
            }
            foreach part [split $word ,] {
                if {![string is double -strict $part]} {
                    error "raw file $path has an unreadable value: $word"
                }
                lappend values $part
            }
        }
        if {[llength $values] != $points * $count * $width} {
            error "raw file $path holds [llength $values] values, not [expr {$points * $count * $width}]"
        }
    }

    set data {}
    foreach name $names {
        dict set data $name {}
    }
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            set value [lindex $values $index]
            if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "raw file $path has a value that is not finite at point $point of $name"
            }
            dict lappend data $name $value
            incr index $width
        }
    }
    return [dict create plotname [dict get $fields Plotname] flags [dict get $fields Flags] \
        names $names data $data]
}

# one vector of a plot, by its name in the raw file
proc rawfile::vector {plot name} {
    set data [dict get $plot data]
    # ngspice writes a let vector made from one voltage or current as v(name) or i(name)
    foreach alias [list v($name) i($name)] {
        if {![dict exists $data $name] && [dict exists $data $alias]} {
            set name $alias
        }
    }
    if {![dict exists $data $name]} {
        error "the raw file has no vector $name (it has [join [dict get $plot names] {, }])"
    }
    return [dict get $data $name]
}
