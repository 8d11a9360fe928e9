source [file join [file dirname [info script]] model_params.tcl]

set directory [model::environment SIGNOFF_DIR]
set settled 80e-9
set macros {
    high {0 0.2}
    low {15 1.0}
    swing {0 1.0}
}

# the deck with its one .param line set to a code and tuning
proc edge_deck {code tune} {
    set text [model::adapt tb/edges.spice]
    set count [regsub -all -line {^\.param code=\S+ tune=\S+$} $text ".param code=$code tune=$tune" text]
    if {$count != 1} {
        error "tb/edges.spice has $count '.param code= tune=' lines, not one"
    }
    return $text
}

proc main {} {
    global directory settled macros
    set decks {}
    dict for {name point} $macros {
        lassign $point code tune
        lappend decks edges_$name [edge_deck $code $tune]
    }
    # all three side by side
    set model::jobs 2
    set results [model::simulate $directory $decks]

    # device stress, over the whole of each run, on the netlist that each simulated
    set models {sg13_lv_nmos sg13_lv_pmos}
    set schematic [netlist::count [netlist::parse ip/vco_core.spice] vco_core $models]
    set worst -1.0
    set devices 0
    set cpu 0.0
    dict for {name point} $macros {
        set folder [file join $directory edges_$name]
        set plot [rawfile::read [file join $folder edges.raw]]
        set time [rawfile::vector $plot time]
        set tank [measure::difference [rawfile::vector $plot v(edge_p)] [rawfile::vector $plot v(edge_n)]]
        set frequency($name) [measure::frequency $time $tank $settled]
        set amplitude($name) [expr {[measure::amplitude $time $tank $settled] / 2.0}]
        set simulated [netlist::parse [file join $folder edges_$name.sp]]
        set scan [measure::terminal_stress $plot $simulated vco_core $models $schematic]
        incr devices [dict get $scan devices]
        puts "note: $name (code [lindex $point 0], [lindex $point 1] V): scanned [dict get $scan devices] against $schematic sg13_lv devices in ip/vco_core.spice, largest terminal-pair voltage [format %.4f [dict get $scan worst]] V at [dict get $scan device], [dict get $scan from] to [dict get $scan to]"
        if {[dict get $scan worst] > $worst} {
            set worst [dict get $scan worst]
        }
        set cpu [expr {$cpu + [lindex [dict get $results edges_$name] 1]}]
    }
    foreach name {high low swing} {
        measure::report f_${name}_mhz [expr {$frequency($name) / 1e6}]
    }
    foreach name {high low swing} {
        measure::report amp_${name}_v $amplitude($name)
    }
    measure::report lv_devices $devices %d
    measure::report vlv_max_v $worst
    measure::report edges_cpu_s $cpu %.1f
}

if {[catch main message]} {
    puts stderr "edges bench: $message"
    exit 1
}
