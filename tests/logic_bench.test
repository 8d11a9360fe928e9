package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root build logic obj gaurix_cal_tb]

# exit status and output of a run, with the output of a failed run kept
proc run_bench {command} {
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

proc printed_failures {output} {
    regexp -line {^failures = } $output
}

# the first run also builds the bench
test garbled_table {a garbled frequency stops the bench before any case} -body {
    lassign [run_bench [list tclsh [file join $root scripts logic.tcl] [file join $root tests cases band_garbled.txt]]] status output
    list $status [printed_failures $output] [string match "*line 7*" $output]
} -result {1 0 1}

test short_table {a code missing from the table stops the bench} -body {
    lassign [run_bench [list $bench +band_table=[file join $root tests cases band_short.txt]]] status output
    list $status [printed_failures $output] [string match "*no line for code 15*" $output]
} -result {1 0 1}

test repeated_code {a code given twice stops the bench} -body {
    lassign [run_bench [list $bench +band_table=[file join $root tests cases band_repeated.txt]]] status output
    list $status [printed_failures $output]
} -result {1 0}

test missing_table {a table that does not exist stops the bench} -body {
    lassign [run_bench [list $bench +band_table=[file join $root tests cases no_such_table.txt]]] status output
    list $status [printed_failures $output]
} -result {1 0}

cleanupTests
