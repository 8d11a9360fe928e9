source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] edges_macros.tcl]

set plot [measure::plot edges.raw]
set time [rawfile::vector $plot time]
set settled 150e-9
set count [llength $time]

proc tank {plot name} {
    measure::difference [rawfile::vector $plot ${name}_p] [rawfile::vector $plot ${name}_n]
}
set f_high [measure::frequency $time [tank $plot high] $settled]
set f_low [measure::frequency $time [tank $plot low] $settled]
set f_swing [measure::frequency $time [tank $plot swing] $settled]

# largest voltage across any terminal pair of an sg13_lv device, over the whole run
set zero [lrepeat $count 0.0]
set worst 0.0
set where ""
foreach {name top} $edges_macros {
    foreach pair [netlist::terminal_pairs $top [edges_path $name] {sg13_lv_nmos sg13_lv_pmos}] {
        lassign $pair device a b
        set first [expr {$a eq "0" ? $zero : [rawfile::vector $plot $a]}]
        set second [expr {$b eq "0" ? $zero : [rawfile::vector $plot $b]}]
        foreach x $first y $second {
            set across [expr {abs($x - $y)}]
            if {$across > $worst} {
                set worst $across
                set where "$name $device $a to $b"
            }
        }
    }
}

puts "note: largest sg13_lv terminal-pair voltage at $where"
measure::report f_high_mhz [expr {$f_high / 1e6}]
measure::report f_low_mhz [expr {$f_low / 1e6}]
measure::report f_swing_mhz [expr {$f_swing / 1e6}]
measure::report amp_high_v [expr {[measure::amplitude $time [tank $plot high] $settled] / 2.0}]
measure::report amp_low_v [expr {[measure::amplitude $time [tank $plot low] $settled] / 2.0}]
measure::report amp_swing_v [expr {[measure::amplitude $time [tank $plot swing] $settled] / 2.0}]
measure::report vlv_max_v $worst
