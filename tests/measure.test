package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root tests cases make_raw.tcl]

set work [file join $root build tests]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# known sines
set columns [sine_columns 915e6 0.4 0.0 200e-9 7.3e-12]
write_binary_raw [file join $work sine.raw] {time v(tank)} $columns
write_ascii_raw [file join $work sine_ascii.raw] {time v(tank)} $columns

test sine_binary {binary raw sine reads 915 MHz within 0.01%} -body {
    set plot [rawfile::read [file join $work sine.raw]]
    set f [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot v(tank)] 10e-9]
    near $f 915e6 1e-4
} -result 1

test sine_ascii {ascii raw sine reads 915 MHz within 0.01%} -body {
    set plot [rawfile::read [file join $work sine_ascii.raw]]
    set f [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot v(tank)] 10e-9]
    near $f 915e6 1e-4
} -result 1

test sine_not_half {a divided-by-two reading is refused by the bound} -body {
    set plot [rawfile::read [file join $work sine.raw]]
    set f [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot v(tank)] 10e-9]
    list [near [expr {$f / 2}] 915e6 1e-4] [near [expr {$f * 2}] 915e6 1e-4]
} -result {0 0}

test sine_amplitude {amplitude of a 0.4 V sine} -body {
    set plot [rawfile::read [file join $work sine.raw]]
    near [measure::amplitude [rawfile::vector $plot time] [rawfile::vector $plot v(tank)] 10e-9] 0.4 2e-3
} -result 1

test sine_offset_level {frequency at a level other than zero} -body {
    lassign [sine_columns 457.5e6 0.3 0.6 100e-9 11e-12] time values
    near [measure::frequency $time $values 5e-9 0.6] 457.5e6 1e-4
} -result 1

# edges and signs
test edge_rise_fall {rising and falling crossings of a pulse are told apart} -body {
    set time {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [measure::crossings $time $values 0.5 rise] [measure::crossings $time $values 0.5 fall]
} -result {1.5 3.5}

test edge_both {both edges in order} -body {
    measure::crossings {0 1 2 3 4 5} {0 0 1 1 0 0} 0.5 both
} -result {1.5 3.5}

test edge_bad_name {an unknown edge is an error} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {edge must be*}

test difference_sign {p minus n keeps its sign} -body {
    measure::difference {0.6 0.5} {0.4 0.5}
} -match glob -result {0.19999999999999996 0.0}

test difference_sign_reversed {n minus p is the negative} -body {
    lindex [measure::difference {0.4} {0.6}] 0
} -result -0.19999999999999996

test mean_ramp {time-weighted mean of a ramp} -body {
    measure::mean {0 1 2 4} {0 1 2 4} 0 4
} -result 2.0

test peak_after {peak only after the start time} -body {
    measure::peak {0 1 2 3} {5 1 2 1} 1
} -result 2

# worst-case picks over unequal values, both orders
test worst_max_forward {largest of unequal values} -body {
    measure::worst {1.0 5.0 3.0 2.0} max
} -result {1 5.0}

test worst_max_reversed {largest of the same values reversed} -body {
    measure::worst {2.0 3.0 5.0 1.0} max
} -result {2 5.0}

test worst_min_forward {smallest of unequal values} -body {
    measure::worst {4.0 -1.0 3.0} min
} -result {1 -1.0}

test worst_min_reversed {smallest of the same values reversed} -body {
    measure::worst {3.0 -1.0 4.0} min
} -result {1 -1.0}

test worst_first_last {worst at either end} -body {
    list [measure::worst {9 1 2} max] [measure::worst {1 2 9} max]
} -result {{0 9} {2 9}}

test worst_empty {no values is an error} -body {
    measure::worst {} max
} -returnCodes error -result {no values to pick from}

test worst_garbled {a value that is not a number is an error} -body {
    measure::worst {1 x 2} max
} -returnCodes error -result {x is not a number}

test figures_printed {figures are read from name = number lines only} -body {
    measure::figures "first_edge = 1.5e-07\nnote: a line of words\nvrail_v = 1.197\nbad line = \nx=1"
} -result {first_edge 1.5e-07 vrail_v 1.197}

# missing and garbled inputs
test raw_missing {a missing raw file fails} -body {
    rawfile::read [file join $work no_such.raw]
} -returnCodes error -match glob -result {raw file * is missing}

test raw_truncated {a binary raw file cut short fails} -body {
    set channel [open [file join $work sine.raw] rb]
    set content [read $channel]
    close $channel
    set channel [open [file join $work cut.raw] wb]
    puts -nonewline $channel [string range $content 0 end-100]
    close $channel
    rawfile::read [file join $work cut.raw]
} -returnCodes error -match glob -result {*data bytes*}

test raw_no_header {a file without a header fails} -body {
    set channel [open [file join $work text.raw] w]
    puts $channel "this is not a raw file"
    close $channel
    rawfile::read [file join $work text.raw]
} -returnCodes error -match glob -result {*ends inside its header*}

test raw_bad_value {an ascii raw file with a word for a value fails} -body {
    set channel [open [file join $work sine_ascii.raw] r]
    set content [read $channel]
    close $channel
    regsub {\t[0-9.e+-]+\n\n 3\t} $content "\tgarbage\n\n 3\t" content
    set channel [open [file join $work bad_value.raw] w]
    puts -nonewline $channel $content
    close $channel
    rawfile::read [file join $work bad_value.raw]
} -returnCodes error -match glob -result {*unreadable value*}

test raw_bad_count {a header that miscounts its variables fails} -body {
    set channel [open [file join $work sine_ascii.raw] r]
    set content [read $channel]
    close $channel
    regsub {No. Variables: 2} $content {No. Variables: 3} content
    set channel [open [file join $work bad_count.raw] w]
    puts -nonewline $channel $content
    close $channel
    rawfile::read [file join $work bad_count.raw]
} -returnCodes error -match glob -result {*lists 2 variables, not 3}

test raw_nan {a value that is not finite fails} -body {
    write_binary_raw [file join $work nan.raw] {time v(x)} [list {0 1 2} [list 0.0 NaN 1.0]]
    rawfile::read [file join $work nan.raw]
} -returnCodes error -match glob -result {*not finite*}

test raw_missing_vector {asking for a vector the file lacks fails} -body {
    rawfile::vector [rawfile::read [file join $work sine.raw]] v(other)
} -returnCodes error -match glob -result {*has no vector v(other)*}

test too_few_edges {a flat signal has no frequency} -body {
    measure::frequency {0 1 2 3} {0 0 0 0} 0
} -returnCodes error -match glob -result {too few rising crossings*}

# quadrature pairs at 433.92 MHz on an uneven time step, with q leading i
proc quadrature_columns {gain_db error_deg {swap 0}} {
    set pi [expr {acos(-1)}]
    set frequency 433.92e6
    set gain [expr {10 ** ($gain_db / 20.0)}]
    set time {}
    set i {}
    set q {}
    set step 0
    for {set t 0.0} {$t <= 100e-9} {set t [expr {$t + ($step % 3 + 1) * 3.1e-12}]} {
        lappend time $t
        lappend i [expr {0.3 * sin(2 * $pi * $frequency * $t) + 0.02 * sin(6 * $pi * $frequency * $t)}]
        lappend q [expr {0.3 * $gain * sin(2 * $pi * $frequency * $t + (90 + $error_deg) * $pi / 180)}]
        incr step
    }
    if {$swap} {
        return [list $time $q $i]
    }
    return [list $time $i $q]
}

proc image_rejection {gain_db error_deg} {
    set gain [expr {10 ** ($gain_db / 20.0)}]
    set cosine [expr {cos($error_deg * acos(-1) / 180)}]
    expr {10 * log10((1 + 2 * $gain * $cosine + $gain ** 2) / (1 - 2 * $gain * $cosine + $gain ** 2))}
}

proc quadrature_from_raw {name columns} {
    global work
    write_binary_raw [file join $work $name] {time v(i) v(q)} $columns
    set plot [rawfile::read [file join $work $name]]
    measure::quadrature [rawfile::vector $plot time] [rawfile::vector $plot v(i)] [rawfile::vector $plot v(q)] 10e-9
}

test quadrature_known {1 degree and 0.1 dB read back and give about 40 dB} -body {
    set result [quadrature_from_raw iq.raw [quadrature_columns 0.1 1.0]]
    list [near [dict get $result error_deg] 1.0 1e-2] [near [dict get $result gain_db] 0.1 1e-2] \
        [near [dict get $result irr_db] [image_rejection 0.1 1.0] 1e-3] [expr {round([dict get $result irr_db])}]
} -result {1 1 1 40}

test quadrature_phase_doubled {2 degrees is told from 1 degree} -body {
    set result [quadrature_from_raw iq_phase.raw [quadrature_columns 0.1 2.0]]
    list [near [dict get $result error_deg] 2.0 1e-2] [near [dict get $result error_deg] 1.0 0.5] \
        [near [dict get $result irr_db] [image_rejection 0.1 2.0] 1e-3]
} -result {1 0 1}

test quadrature_gain_doubled {0.2 dB is told from 0.1 dB} -body {
    set result [quadrature_from_raw iq_gain.raw [quadrature_columns 0.2 1.0]]
    list [near [dict get $result gain_db] 0.2 1e-2] [near [dict get $result gain_db] 0.1 0.5] \
        [near [dict get $result irr_db] [image_rejection 0.2 1.0] 1e-3]
} -result {1 0 1}

test quadrature_swapped {i and q exchanged give the other sign of lead and error} -body {
    set result [quadrature_from_raw iq_swapped.raw [quadrature_columns 0.1 1.0 1]]
    list [near [dict get $result phase_deg] -91.0 1e-3] [near [dict get $result error_deg] -1.0 1e-2] \
        [near [dict get $result gain_db] -0.1 1e-2]
} -result {1 1 1}

test quadrature_lag {q lagging i by 89 degrees reads a lead of -89 and an error of +1} -body {
    lassign [quadrature_columns 0.0 1.0] time i q
    set result [measure::quadrature $time $i [lmap value $q {expr {-$value}}] 10e-9]
    list [near [dict get $result phase_deg] -89.0 1e-3] [near [dict get $result error_deg] 1.0 1e-2]
} -result {1 1}

test quadrature_frequency {the pair is read at 433.92 MHz over whole cycles} -body {
    set result [quadrature_from_raw iq_frequency.raw [quadrature_columns 0.0 0.0]]
    list [near [dict get $result frequency] 433.92e6 1e-4] [dict get $result cycles]
} -result {1 38}

test quadrature_flat {a stuck i gives no reading} -body {
    lassign [quadrature_columns 0.0 0.0] time i q
    measure::quadrature $time [lmap value $i {expr {1.0}}] $q 10e-9
} -returnCodes error -match glob -result {too few rising crossings of i*}

test quadrature_no_q {a raw file without the q vector fails} -body {
    lassign [quadrature_columns 0.0 0.0] time i q
    write_binary_raw [file join $work iq_no_q.raw] {time v(i)} [list $time $i]
    set plot [rawfile::read [file join $work iq_no_q.raw]]
    measure::quadrature [rawfile::vector $plot time] [rawfile::vector $plot v(i)] [rawfile::vector $plot v(q)] 10e-9
} -returnCodes error -match glob -result {*has no vector v(q)*}

test quadrature_garbled {a quadrature raw file cut short fails} -body {
    write_binary_raw [file join $work iq_full.raw] {time v(i) v(q)} [quadrature_columns 0.1 1.0]
    set channel [open [file join $work iq_full.raw] rb]
    set content [read $channel]
    close $channel
    set channel [open [file join $work iq_cut.raw] wb]
    puts -nonewline $channel [string range $content 0 end-64]
    close $channel
    rawfile::read [file join $work iq_cut.raw]
} -returnCodes error -match glob -result {*data bytes*}

# device stress scan on a known netlist: two benches of a core that was extracted
# flat, with its devices renumbered and its tail split in two
set cases [file join $root tests cases]
set lv_models {sg13_lv_nmos sg13_lv_pmos}
source [file join $cases stress_raw.tcl]
write_stress_raw [file join $work stress.raw]

proc stress_variant {name from map} {
    global cases work
    set source [file join $cases $from]
    if {![file exists $source]} {
        set source [file join $work $from]
    }
    set channel [open $source]
    set content [string map $map [read $channel]]
    close $channel
    set channel [open [file join $work $name] w]
    puts -nonewline $channel $content
    close $channel
    return [file join $work $name]
}

proc stress_scan {raw {run stress_run.sp} {minimum 3}} {
    global cases lv_models
    set netlist [netlist::parse [file join $cases $run]]
    measure::terminal_stress [rawfile::read $raw] $netlist core $lv_models $minimum
}

proc stress_summary {scan} {
    list [dict get $scan devices] [format %.6f [dict get $scan worst]] \
        [dict get $scan device] [dict get $scan from] [dict get $scan to]
}

test stress_schematic_count {the schematic holds three sg13_lv devices, not its hv device or resistor} -body {
    netlist::count [netlist::parse [file join $cases stress_schematic.spice]] core $lv_models
} -result 3

test stress_paths {both cores are found through two levels of hierarchy} -body {
    netlist::find_instances [netlist::parse [file join $cases stress_run.sp]] core
} -result {{{xone bench} {xmacro macro} {xcore core}} {{xtwo bench} {xmacro macro} {xcore core}}}

test stress_terminals {ports resolve to the bench nets, ground to 0, inner nets to full names} -body {
    set netlist [netlist::parse [file join $cases stress_run.sp]]
    netlist::devices $netlist {{xtwo bench} {xmacro macro} {xcore core}} $lv_models
} -result {{xtwo.xmacro.xcore.x0 {two_n two_p xtwo.xmacro.xcore.x1_tail 0}} {xtwo.xmacro.xcore.x1 {two_p two_n xtwo.xmacro.xcore.x1_tail 0}} {xtwo.xmacro.xcore.x2 {xtwo.xmacro.xcore.x1_tail xtwo.bias 0 0}} {xtwo.xmacro.xcore.x4 {xtwo.xmacro.xcore.x1_tail xtwo.bias 0 0}}}

test stress_worst {the worst pair is the second core's tail to bias, 1.35 V with the later node higher} -body {
    set scan [stress_scan [file join $work stress.raw]]
    list [dict get $scan instances] {*}[stress_summary $scan]
} -result {{xone.xmacro.xcore 4 xtwo.xmacro.xcore 4} 8 1.350000 xtwo.xmacro.xcore.x2 xtwo.xmacro.xcore.x1_tail xtwo.bias}

test stress_worst_first {the same values with the cores exchanged put the worst in the first core} -body {
    stress_summary [stress_scan [stress_variant exchanged.raw stress.raw {one two two one}]]
} -result {8 1.350000 xone.xmacro.xcore.x2 xone.xmacro.xcore.x1_tail xone.bias}

test stress_worst_sign {the worst pair with the earlier node higher reads the same} -body {
    set map {xtwo.bias xtwo.xmacro.xcore.x1_tail xtwo.xmacro.xcore.x1_tail xtwo.bias}
    stress_summary [stress_scan [stress_variant reversed.raw stress.raw $map]]
} -result {8 1.350000 xtwo.xmacro.xcore.x2 xtwo.xmacro.xcore.x1_tail xtwo.bias}

test stress_fewer_devices {a core with fewer sg13_lv devices than the schematic fails} -body {
    stress_variant stress_cells.spice stress_cells.spice {"X2 " "* X2 " "X4 " "* X4 "}
    stress_variant short_run.sp stress_run.sp {}
    set netlist [netlist::parse [file join $work short_run.sp]]
    set minimum [netlist::count [netlist::parse [file join $cases stress_schematic.spice]] core $lv_models]
    measure::terminal_stress [rawfile::read [file join $work stress.raw]] $netlist core $lv_models $minimum
} -returnCodes error -result {xone.xmacro.xcore holds 2 devices of sg13_lv_nmos, sg13_lv_pmos, fewer than the 3 of the schematic}

test stress_unsaved {a terminal that the run did not save fails} -body {
    stress_scan [stress_variant unsaved.raw stress.raw {xone.xmacro.xcore.x1_tail xone.xmacro.xcore.x9_tail}]
} -returnCodes error -result {terminals without a saved vector: xone.xmacro.xcore.x1_tail (1 in all)}

test stress_no_core {a netlist without the cell fails} -body {
    measure::terminal_stress [rawfile::read [file join $work stress.raw]] \
        [netlist::parse [file join $cases stress_schematic.spice]] vco_core $lv_models 3
} -returnCodes error -result {the netlist holds no instance of vco_core}

test stress_missing_include {a netlist whose include is missing fails} -body {
    netlist::parse [stress_variant lost_run.sp stress_run.sp {stress_cells.spice no_cells.spice}]
} -returnCodes error -match glob -result {*includes no_cells.spice, which is missing}

test stress_missing_netlist {a missing netlist fails} -body {
    netlist::parse [file join $work no_run.sp]
} -returnCodes error -match glob -result {netlist * is missing}

# an ideal tank at the oscillator bench settings (trapezoidal, 9 ps maximum step)
test ideal_tank {ideal 5 nH and 6 pF tank reads within 0.03%} -body {
    set deck [file join $root tests cases ideal_tank.spice]
    set here [pwd]
    cd $work
    exec ngspice -b $deck > ideal_tank.log 2>@1
    cd $here
    set plot [rawfile::read [file join $work ideal_tank.raw]]
    set f [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot tank] 150e-9]
    set ideal [expr {1.0 / (2 * acos(-1) * sqrt(5e-9 * 6e-12))}]
    near $f $ideal 3e-4
} -result 1

# departure from a level, after a time
test departure_after {largest distance from the level after the time, either sign} -body {
    set time {0 1 2 3 4}
    lmap value [list [measure::departure $time {5.0 1.2 0.9 1.05 1.0} 1.0 1] \
        [measure::departure $time {5.0 1.0 1.05 0.7 1.0} 1.0 2] \
        [measure::departure $time {0.0 0.0 0.0 0.0 0.4} 0.1 0]] {format %.3f $value}
} -result {0.200 0.300 0.300}

test departure_before {a departure before the time is left out, in both orders} -body {
    set time {0 1 2 3}
    lmap value [list [measure::departure $time {3.0 1.0 1.0 1.1} 1.0 1] \
        [measure::departure $time {1.1 1.0 1.0 3.0} 1.0 1]] {format %.3f $value}
} -result {0.100 2.000}

test departure_short {a waveform that ends before the time fails} -body {
    measure::departure {0 1 2} {1.0 1.0 1.0} 1.0 5
} -returnCodes error -match glob -result {the waveform ends before*}

# the one pulse of a control line after a time
test pulse_edges {the rising and falling edge of one pulse, at half its peak} -body {
    set time {0 1 2 3 4 5 6}
    lmap value [measure::pulse $time {0.0 0.0 1.2 1.2 1.2 0.0 0.0} 0.5] {format %.2f $value}
} -result {1.50 4.50}

test pulse_two {a second pulse after the time fails} -body {
    measure::pulse {0 1 2 3 4 5 6} {0.0 1.2 0.0 0.0 1.2 0.0 0.0} 0.0
} -returnCodes error -result {expected one rising and one falling edge after 0.0 s, found 2 and 2}

test pulse_open {a pulse that does not end in the run fails} -body {
    measure::pulse {0 1 2 3} {0.0 0.0 1.2 1.2} 0.0
} -returnCodes error -result {expected one rising and one falling edge after 0.0 s, found 1 and 0}

cleanupTests
