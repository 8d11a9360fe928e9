#!/usr/bin/env tclsh

source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set kit_netlist [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set states [file join $root scripts sleep_states.txt]

# flops are loaded with their stored bit by one clock pulse, then every input goes to its sleep level
set load_end 3e-9
set stop 10e-6
set from 5e-6
set middle 7.5e-6

proc fail {message} {
    puts stderr "leakage: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench takes the corner header from signoff"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set directory [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set vdig [environment SIGNOFF_VDIG]
file mkdir $directory

# ports and device count of every kit cell
set ports [dict create]
set devices [dict create]
set cell ""
foreach line [split [read_text $kit_netlist] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell list]} {
        dict set ports $cell [string trim $list]
        dict set devices $cell 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell ""
    } elseif {$cell ne "" && [regexp -nocase {^[xm]} $line]} {
        dict incr devices $cell
    }
}

# sleep groups: cell, count, then PIN=level for each input and Q=bit for a flop
set groups {}
set total_cells 0
foreach line [split [read_text $states] \n] {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set master [lindex $line 0]
    set count [lindex $line 1]
    if {![dict exists $ports $master] || ![string is integer -strict $count] || $count < 1} {
        fail "sleep_states.txt line is not a kit cell and a count: $line"
    }
    set levels [dict create]
    foreach word [lrange $line 2 end] {
        if {![regexp {^(\w+)=([01])$} $word -> pin level]} {
            fail "sleep_states.txt has no level in '$word': $line"
        }
        dict set levels $pin $level
    }
    lappend groups [list $master $count $levels]
    incr total_cells $count
}
if {[llength $groups] == 0} {
    fail "sleep_states.txt lists no cell"
}

# input waveform of a pin: its sleep level, after the load for a flop
proc waveform {pin level levels flop} {
    global load_end
    set high "{vdig}"
    set sleep [expr {$level ? $high : 0}]
    set after [expr {$load_end + 50e-12}]
    if {!$flop} {
        return "dc $sleep"
    }
    switch -- $pin {
        CLK {
            return "pwl(0 0 1n 0 1.05n $high 2n $high 2.05n 0 $load_end 0 $after $sleep)"
        }
        D {
            set stored [expr {[dict get $levels Q] ? $high : 0}]
        }
        RESET_B - SET_B {
            set stored $high
        }
        SCE {
            set stored 0
        }
        default {
            return "dc $sleep"
        }
    }
    return "pwl(0 $stored $load_end $stored $after $sleep)"
}

# one instance a group, each with its own supply and input sources
set deck "gaurix calibration logic asleep, leakage of the routed cells\n"
append deck ".include $header\n.include $kit_netlist\n"
set measured {}
set index 0
foreach group $groups {
    lassign $group master count levels
    if {[dict get $devices $master] == 0} {
        continue
    }
    incr index
    set flop [dict exists $levels Q]
    set sources [list vdd_$index]
    append deck "vdd_$index supply_$index 0 {vdig}\n"
    set nodes {}
    foreach port [dict get $ports $master] {
        if {$port eq "VDD"} {
            lappend nodes supply_$index
        } elseif {$port eq "VSS"} {
            lappend nodes 0
        } elseif {[dict exists $levels $port] && !($flop && $port eq "Q")} {
            set level [dict get $levels $port]
            set wave [waveform $port $level $levels $flop]
            append deck "vin_${index}_$port in_${index}_$port 0 $wave\n"
            lappend nodes in_${index}_$port
            # gate leakage into a high input is drawn from its driver's supply
            if {$level} {
                lappend sources vin_${index}_$port
            }
        } else {
            lappend nodes out_${index}_$port
        }
    }
    append deck "x$index $nodes $master\n"
    lappend measured $index $count $sources $master
}
# An abstol far below the few pA that a cell leaks at -40 C. At 1e-16 the run
# stopped on a too small timestep where the inputs settle.
append deck ".option method=gear abstol=1e-14\n.control\nset num_threads=1\n"
append deck "tran 10p $stop 0 200n\n"
foreach {index count sources master} $measured {
    foreach source $sources {
        append deck "meas tran late_$source avg i($source) from=$middle to=$stop\n"
        append deck "meas tran early_$source avg i($source) from=$from to=$middle\n"
    }
}
append deck "echo \"leakage run done\"\n.endc\n.end\n"

set name leakage
set channel [open [file join $directory $name.sp] w]
puts -nonewline $channel $deck
close $channel
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
set libraries [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]]
if {[llength $libraries] == 0} {
    fail "no OSDI libraries of the kit under PDK_ROOT"
}
foreach library $libraries {
    append init "osdi $library\n"
}
set channel [open [file join $directory .spiceinit] w]
puts -nonewline $channel $init
close $channel

set command "cd '$directory' && ngspice -b $name.sp > $name.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
set status [catch {exec sh -c $command}]
set log [read_text [file join $directory $name.log]]
if {$status || ![regexp -line {^leakage run done$} $log]
        || [regexp -line -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|iteration limit} $log]} {
    fail "the leakage run failed (see [file join $directory $name.log])"
}
set cpu 0.0
foreach word [regexp -inline -all {[0-9.]+m[0-9.]+s} [lindex [split [string trim [read_text [file join $directory cpu.txt]]] \n] end]] {
    regexp {([0-9.]+)m([0-9.]+)s} $word -> minutes seconds
    set cpu [expr {$cpu + 60 * $minutes + $seconds}]
}

# supply current of each group, sources deliver a negative current
set values [dict create]
foreach line [split $log \n] {
    if {[regexp {^\s*((?:late|early)_\S+)\s*=\s*(\S+)} $line -> key value] && [string is double -strict $value]} {
        dict set values [string tolower $key] $value
    }
}
set total 0.0
set early_total 0.0
set by_cell [dict create]
foreach {index count sources master} $measured {
    set current 0.0
    set early 0.0
    foreach source $sources {
        set source [string tolower $source]
        foreach phase {late early} {
            if {![dict exists $values ${phase}_$source]} {
                fail "no $phase current was measured for $source ($master)"
            }
        }
        set current [expr {$current - [dict get $values late_$source]}]
        set early [expr {$early - [dict get $values early_$source]}]
    }
    set total [expr {$total + $count * $current}]
    set early_total [expr {$early_total + $count * $early}]
    dict set by_cell $master [expr {([dict exists $by_cell $master] ? [dict get $by_cell $master] : 0.0) + $count * $current}]
}

# the two halves of the span agree once every node has settled
if {abs($total - $early_total) > 0.02 * abs($total)} {
    fail [format "the leakage has not settled: %.4g uA over 5 to 7.5 us, %.4g uA over 7.5 to 10 us" \
        [expr {$early_total * 1e6}] [expr {$total * 1e6}]]
}

set largest [lrange [lsort -stride 2 -index 1 -real -decreasing $by_cell] 0 5]
set parts {}
foreach {master current} $largest {
    lappend parts [format "%s %.3g nA" $master [expr {$current * 1e9}]]
}
puts "note: $total_cells cells in [llength $groups] groups, largest: [join $parts {, }]"
puts [format "note: leakage run %.1f s CPU, vdig %s V" $cpu $vdig]
measure::report logic_leakage_ua [expr {$total * 1e6}] %.4g
