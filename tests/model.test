package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a cos + b sin at 900 MHz with an offset and a second harmonic, on an uneven grid
proc test_wave {a b} {
    set omega [expr {2 * acos(-1) * 900e6}]
    set time {}
    set values {}
    set t 0.0
    set k 0
    while {$t < 50e-9} {
        lappend time $t
        lappend values [expr {0.3 + $a * cos($omega * $t) + $b * sin($omega * $t) + 0.05 * cos(2 * $omega * $t)}]
        set t [expr {$t + ($k % 3 == 0 ? 4e-12 : 9e-12)}]
        incr k
    }
    return [list $time $values]
}

test fundamental_known {cosine and sine parts of a known wave over whole cycles} -body {
    lassign [test_wave 0.4 -0.1] time values
    lassign [model::fundamental $time $values 900e6 10e-9 [expr {10e-9 + 30 / 900e6}]] a b
    list [near $a 0.4 1e-3] [near $b -0.1 1e-3]
} -result {1 1}

test fundamental_sine_sign {a pure sine lands in the sine part with its sign} -body {
    lassign [test_wave 0.0 0.25] time values
    lassign [model::fundamental $time $values 900e6 10e-9 [expr {10e-9 + 30 / 900e6}]] a b
    list [expr {abs($a) < 1e-3}] [near $b 0.25 1e-3]
} -result {1 1}

test fundamental_short_run {a span beyond the run is an error} -body {
    lassign [test_wave 0.4 0.0] time values
    model::fundamental $time $values 900e6 40e-9 60e-9
} -returnCodes error -match glob -result {the run covers *}

test fundamental_garbled {a value that is not a number is an error} -body {
    model::fundamental {0 1e-9 2e-9} {0 nan? 1} 900e6 0 2e-9
} -returnCodes error -match glob -result {*not a number pair}

test admittance_known {conductance and capacitance of G + jwC} -body {
    set omega [expr {2 * acos(-1) * 900e6}]
    # V = 0.3 - 0.2j, I = (G + jwC) V with G = -1.5 mS, C = 6.5 pF
    set g -1.5e-3
    set b [expr {$omega * 6.5e-12}]
    set i_re [expr {$g * 0.3 - $b * -0.2}]
    set i_im [expr {$g * -0.2 + $b * 0.3}]
    lassign [model::admittance $i_re $i_im 0.3 -0.2 $omega] conductance capacitance
    list [near $conductance -1.5e-3 1e-9] [near $capacitance 6.5e-12 1e-9]
} -result {1 1}

test admittance_inductive {an inductive current gives a negative capacitance} -body {
    set omega [expr {2 * acos(-1) * 900e6}]
    # 1 / (jwL) with L = 5 nH
    lassign [model::admittance 0.0 [expr {-1.0 / ($omega * 5e-9)}] 1.0 0.0 $omega] conductance capacitance
    near $capacitance [expr {-1.0 / ($omega ** 2 * 5e-9)}] 1e-9
} -result 1

test admittance_no_voltage {a zero voltage is an error} -body {
    model::admittance 1e-3 1e-3 0.0 0.0 5e9
} -returnCodes error -result {no voltage or frequency to divide by}

test admittance_garbled {a missing part is an error} -body {
    model::admittance 1e-3 "" 0.3 0.1 5e9
} -returnCodes error -result { is not a number}

test describing_constant {a flat c-v curve keeps its value at any swing} -body {
    near [model::describing_average {0 1 2} {3e-12 3e-12 3e-12} 1.0 0.8] 3e-12 1e-9
} -result 1

test describing_linear {a straight c-v curve reads its value at the centre} -body {
    near [model::describing_average {0 1 2} {1e-12 2e-12 3e-12} 0.7 0.5] 1.7e-12 1e-6
} -result 1

test describing_quadratic {c = v^2 reads v0^2 + a^2/4} -body {
    set voltages {}
    set capacitances {}
    for {set k 0} {$k <= 200} {incr k} {
        set v [expr {$k * 0.01}]
        lappend voltages $v
        lappend capacitances [expr {$v * $v}]
    }
    near [model::describing_average $voltages $capacitances 1.0 0.6] [expr {1.0 + 0.36 / 4}] 1e-3
} -result 1

test describing_beyond_table {a swing past the table's end is an error} -body {
    model::describing_average {0 1 2} {1 2 3} 1.8 0.5
} -returnCodes error -match glob -result {*outside the table*}

test interpolate_known {interpolation between two points} -body {
    model::interpolate {0.2 0.3} {1.0 2.0} 0.25
} -result 1.5

test overlap_known {overlap of two bands over the narrower width} -body {
    # band 0 from 1000 to 960 MHz, band 1 from 975 to 945 MHz: 15 MHz over 30 MHz
    model::overlap {0 {1000 960} 1 {975 945}}
} -result {50.0 0}

test overlap_worst_last {the least overlap is picked when it comes last} -body {
    lassign [model::overlap {0 {1000 960} 1 {990 950} 2 {955 915}}] percent where
    list [format %.1f $percent] $where
} -result {12.5 1}

test overlap_worst_first {the least overlap is picked when it comes first} -body {
    lassign [model::overlap {0 {1000 960} 1 {965 925} 2 {960 920}}] percent where
    list [format %.1f $percent] $where
} -result {12.5 0}

test overlap_gap {a gap between bands is a negative overlap} -body {
    lindex [model::overlap {0 {1000 960} 1 {950 910}}] 0
} -result -25.0

test overlap_missing_band {a missing band is an error} -body {
    model::overlap {0 {1000 960} 2 {960 920}}
} -returnCodes error -result {band 1 is missing}

test overlap_garbled_band {a band that is not two numbers is an error} -body {
    model::overlap {0 {1000 960} 1 {975}}
} -returnCodes error -match glob -result {band 1 is not two frequencies*}

test overlap_rising_band {a band that rises with tuning is an error} -body {
    model::overlap {0 {960 1000} 1 {945 975}}
} -returnCodes error -match glob -result {band 0 does not fall*}

test balance_known {balance of g(a) = 1 mS - 0.9 mS V / a against 1.5 mS of coil loss} -body {
    set g1 [expr {1e-3 - 0.9e-3 / 0.35}]
    set g2 [expr {1e-3 - 0.9e-3 / 0.45}]
    near [model::balance 0.35 $g1 0.45 $g2 1.5e-3] 0.36 1e-9
} -result 1

test balance_no_limit {a conductance that falls with the swing is an error} -body {
    model::balance 0.35 -1.1e-3 0.45 -1.8e-3 1.5e-3
} -returnCodes error -match glob -result {the core's conductance does not rise*}

test balance_garbled {a missing conductance is an error} -body {
    model::balance 0.35 "" 0.45 -1.1e-3 1.5e-3
} -returnCodes error -result { is not a number}

test frequency_known {5 nH and 6.3 pF with 1.15 ohm of series loss} -body {
    set ideal [expr {1.0 / (2 * acos(-1) * sqrt(5e-9 * 6.3e-12))}]
    set expected [expr {$ideal * sqrt(1.0 - 1.15 ** 2 * 6.3e-12 / 5e-9)}]
    near [model::frequency 5e-9 1.15 6.3e-12] $expected 1e-12
} -result 1

test lines_garbled {a log line with a word that is not a number is an error} -body {
    model::lines "ac_point 0 0.6 1 2 3 x\n" ac_point 6
} -returnCodes error -match glob -result {garbled ac_point line*}

test lines_missing {a log without the tag is an error} -body {
    model::lines "nothing here\n" ac_point 6
} -returnCodes error -result {no ac_point line in the log}

test card_missing_key {a card without every parameter is an error} -body {
    model::card {vdig 1.2} gaurix_model
} -returnCodes error -result {the parameters lack l_coil}

test adapt_stop {the one tran line of the core bench runs to the stop time, and the end line comes before .endc} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    set text [model::adapt tb/core.spice 200n]
    list [regexp -all -line {^tran 9p 200n 0 9p$} $text] [regexp -all -line {^tran} $text] \
        [regexp {echo "model run done"\n\.endc\n} $text] [regexp -line {^\.include header\.spice$} $text]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {1 1 1 1}

test adapt_no_tran {a stop time for a deck without a tran line is an error} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    model::adapt tests/cases/deck_without_tran.spice 200n
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -result {tests/cases/deck_without_tran.spice has 0 tran lines, not one, so its stop time cannot be set}

test adapt_without_stop {a deck without a tran line adapts when no stop time is asked} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    regexp -all -line {^echo "model run done"$} [model::adapt tests/cases/deck_without_tran.spice]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result 1

test bands_known {band_point lines give each code its frequencies over the table} -body {
    set log "band_point 0 9 8 7 6 5 4 3 2 1\nnoise\nband_point 1 19 18 17 16 15 14 13 12 11\n"
    model::bands $log {0 1}
} -result {0 {9 8 7 6 5 4 3 2 1} 1 {19 18 17 16 15 14 13 12 11}}

test bands_missing_code {a code without its band_point line is an error} -body {
    model::bands "band_point 0 9 8 7 6 5 4 3 2 1\n" {0 1}
} -returnCodes error -result {the band run gave no line for code 1}

test bands_repeated_code {a code given twice is an error} -body {
    model::bands "band_point 0 9 8 7 6 5 4 3 2 1\nband_point 0 9 8 7 6 5 4 3 2 1\n" {0}
} -returnCodes error -result {garbled or repeated band_point line for code 0}

test bands_short_line {a band_point line short of a tuning point is an error} -body {
    model::bands "band_point 0 9 8 7 6 5 4 3 2\n" {0}
} -returnCodes error -match glob -result {garbled band_point line*}

# the parameter cache's key: a deck's content with its project includes inlined
proc cache_case {name text} {
    set folder [makeDirectory cache_case]
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test cache_content_inlines {comments drop out and a project include is replaced by its own content} -body {
    set part [cache_case part.spice "* a comment\nr1 a b 1k\n"]
    model::content "title\n* note\n.include $part\nc1 a 0 1p\n"
} -result "title\nincluded file\nr1 a b 1k\nend of included file\nc1 a 0 1p\n"

test cache_content_kit {an include under the kit stays a line} -body {
    set line ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_bondpad.lib]"
    model::content "title\n$line\n"
} -result "title\n.include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_bondpad.lib]\n"

test cache_key_follows_include {a changed included file changes the key, a changed comment does not} -body {
    set part [cache_case part.spice "r1 a b 1k\n"]
    set first [model::cache_key [list deck "title\n.include $part\n"]]
    cache_case part.spice "* other words\nr1 a b 1k\n"
    set second [model::cache_key [list deck "title\n.include $part\n"]]
    cache_case part.spice "r1 a b 2k\n"
    set third [model::cache_key [list deck "title\n.include $part\n"]]
    list [expr {$first eq $second}] [expr {$first eq $third}]
} -result {1 0}

test cache_content_missing {an include that does not exist is an error, never a skipped line} -body {
    model::content ".include [file join [temporaryDirectory] no_such_part.spice]\n"
} -returnCodes error -match glob -result {*no_such_part.spice*}

cleanupTests
