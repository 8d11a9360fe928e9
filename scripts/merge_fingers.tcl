namespace eval fingers {}

# words of a netlist line and its continuation lines
proc fingers::lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# one device for every set of MOS fingers that share their nets, model and length:
# widths, junction areas and perimeters add, and ng counts the fingers
proc fingers::merge {text models} {
    set additive {w ad as pd ps}
    set output {}
    set order {}
    set devices {}
    foreach line [lines $text] {
        set words [regexp -inline -all {\S+} $line]
        set first [lindex $words 0]
        if {![string match -nocase x* $first]} {
            lappend output [list line $line]
            continue
        }
        set nets {}
        set parameters {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                lappend nets $word
            } else {
                error "unreadable device line: $line"
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model ni $models} {
            lappend output [list line $line]
            continue
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "device without w or l: $line"
        }
        set fixed [dict remove $parameters {*}$additive ng m]
        if {[dict exists $parameters m] && [dict get $parameters m] != 1} {
            error "device with m: $line"
        }

        # drain and source in a fixed order, so mirrored fingers join too
        lassign $nets drain gate source
        if {[llength $nets] == 4 && [string compare $drain $source] > 0} {
            lset nets 0 $source
            lset nets 2 $drain
            foreach {a b} {ad as pd ps} {
                set first_value [expr {[dict exists $parameters $a] ? [dict get $parameters $a] : 0}]
                set second_value [expr {[dict exists $parameters $b] ? [dict get $parameters $b] : 0}]
                dict set parameters $a $second_value
                dict set parameters $b $first_value
            }
        }
        set key [list $nets $model [lsort -stride 2 $fixed]]
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $first count 0 sums {}]
            lappend output [list device $key]
        }
        dict with devices $key {
            incr count $fingers
            foreach size $additive {
                set value [expr {[dict exists $parameters $size] ? [number [dict get $parameters $size]] : 0.0}]
                dict set sums $size [expr {[dict exists $sums $size] ? [dict get $sums $size] + $value : $value}]
            }
        }
    }

    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value nets model fixed
        set device [dict get $devices $value]
        set words [concat [list [dict get $device name]] $nets [list $model]]
        set units {w {1e6 u} ad {1e12 p} as {1e12 p} pd {1e6 u} ps {1e6 u}}
        dict for {size number} [dict get $device sums] {
            lassign [dict get $units $size] scale suffix
            lappend words $size=[format %.6g [expr {$number * $scale}]]$suffix
        }
        lappend words ng=[dict get $device count]
        dict for {name number} $fixed {
            lappend words $name=$number
        }
        lappend result [join $words]
    }
    return [join $result "\n"]
}

# a SPICE number with its scale suffix
proc fingers::number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
        error "unreadable number $text"
    }
    if {![string is double -strict $mantissa]} {
        error "unreadable number $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    set merged [fingers::merge $text {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}]
    set channel [open $target w]
    puts $channel $merged
    close $channel
    puts "wrote $target"
}
