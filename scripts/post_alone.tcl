source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] netlist.tcl]
netlist::load ip/vco_core.spice

set plot [measure::plot alone.raw]
set time [rawfile::vector $plot time]
set settled 120e-9
set tank [measure::difference [rawfile::vector $plot v(tank_p)] [rawfile::vector $plot v(tank_n)]]
set frequency [measure::frequency $time $tank $settled]

set top {vreg 0 tank_p tank_n ct vtune code0 code1 code2 code3 ibn}
set count [llength $time]
set zero [lrepeat $count 0.0]
set worst 0.0
set where ""
foreach pair [netlist::terminal_pairs $top {{xcore vco_core}} {sg13_lv_nmos sg13_lv_pmos}] {
    lassign $pair device a b
    set first [expr {$a eq "0" ? $zero : [rawfile::vector $plot v($a)]}]
    set second [expr {$b eq "0" ? $zero : [rawfile::vector $plot v($b)]}]
    foreach x $first y $second {
        set across [expr {abs($x - $y)}]
        if {$across > $worst} {
            set worst $across
            set where "$device $a to $b"
        }
    }
}
puts "note: largest sg13_lv terminal-pair voltage at $where"
measure::report f_mhz [expr {$frequency / 1e6}]
measure::report amp_v [expr {[measure::amplitude $time $tank $settled] / 2.0}]
measure::report vlv_max_v $worst
