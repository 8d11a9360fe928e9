package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout check_rules.tcl]

set rules_work [file join $root build tests rules]
file mkdir $rules_work

proc rules_draw {name} {
    global root rules_work env
    set gds [file join $rules_work $name.gds]
    file delete $gds
    set script [file join $root tests cases $name]
    set env(CASE_GDS) $gds
    set here [pwd]
    cd $rules_work
    if {[file exists $script.py]} {
        set status [catch {exec [rules::python] -B $script.py 2>@1} output]
    } else {
        set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script.tcl </dev/null 2>@1} output]
    }
    cd $here
    unset env(CASE_GDS)
    if {$status || ![file isfile $gds]} {
        error "case $name drew no GDS: [string range $output end-400 end]"
    }
    return $gds
}

# exit status, then each section's count as printed
proc rules_check {gds} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root layout check_rules.tcl] $gds 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set result [list $status]
    foreach section {lu_b wide_space} {
        if {[regexp -line "^${section}_violations = (\\d+)$" $output -> count]} {
            lappend result $count
        } else {
            lappend result none
        }
    }
    return $result
}

proc rules_output {gds} {
    global root
    catch {exec [info nameofexecutable] [file join $root layout check_rules.tcl] $gds 2>@1} output
    return $output
}

# LU.b
test lu_near {n+ reaching to 19.9 um of a tie in a subcell passes} -body {
    rules_check [rules_draw rules_lu_near]
} -result {0 0 0}

test lu_far {two n+ diffusions from 20.1 and 25 um are two violations} -body {
    rules_check [rules_draw rules_lu_far]
} -result {1 2 0}

test lu_far_where {each violation is named with its box in um} -body {
    set lines [regexp -all -inline -line {^lu_b violation .*$} [rules_output [rules_draw rules_lu_far]]]
    lsort $lines
} -result {{lu_b violation at (0.000, 29.000) to (1.000, 31.000) um} {lu_b violation at (21.100, 1.000) to (22.100, 3.000) um}}

test lu_diagonal {reach is euclidean: 20.5 um on the diagonal fails, 19.4 um passes} -body {
    rules_check [rules_draw rules_lu_diagonal]
} -result {1 1 0}

test lu_strip {an n+ strip partly beyond 20 um is caught} -body {
    rules_check [rules_draw rules_lu_strip]
} -result {1 1 0}

test lu_wells {p+ in nwell is no tie and n+ in nwell is not checked} -body {
    rules_check [rules_draw rules_lu_wells]
} -result {1 1 0}

test lu_ring {n+ at the centre of a 50 um tie ring is caught, n+ near its edge is not} -body {
    rules_check [rules_draw rules_lu_ring]
} -result {1 1 0}

# wide-line spacing
test m1_break {metal1 at 0.20 and 0.21 um beside a 0.5 um line} -body {
    rules_check [rules_draw rules_m1_break]
} -result {1 0 2}

test m1_wide_pair {two wide metal1 lines 0.20 um apart are one violation} -body {
    rules_check [rules_draw rules_m1_wide_pair]
} -result {1 0 1}

test m1_keep {metal1 at 0.23 um, beside a 0.3 um line, and over a 1 um run passes} -body {
    rules_check [rules_draw rules_m1_keep]
} -result {0 0 0}

test m3_break {metal3 at 0.22 um beside 0.5 and 0.4 um lines} -body {
    rules_check [rules_draw rules_m3_break]
} -result {1 0 2}

test m3_keep {metal3 at 0.25 um, and at 0.22 um beside a 0.39 um line, passes} -body {
    rules_check [rules_draw rules_m3_keep]
} -result {0 0 0}

test wide10_break {metal1, metal2 and metal5 at 0.5 um beside 10.5 um lines over 12 um} -body {
    rules_check [rules_draw rules_wide10_break]
} -result {1 0 3}

test wide10_where {the metal2 violation lies in the gap} -body {
    regexp -all -inline -line {^wide_space_metal2_10um violation .*$} [rules_output [rules_draw rules_wide10_break]]
} -result {{wide_space_metal2_10um violation at (40.500, 4.000) to (41.000, 16.000) um}}

test wide10_keep {0.65 um, a 10 um line, and a 10 um run all pass} -body {
    rules_check [rules_draw rules_wide10_keep]
} -result {0 0 0}

test tm2_break {topmetal2 at 4 um beside a 6 um line over 55 um} -body {
    rules_check [rules_draw rules_tm2_break]
} -result {1 0 1}

test tm2_keep {topmetal2 at 5.2 um, over 45 um, beside a 5 um line and beside an inductor passes} -body {
    rules_check [rules_draw rules_tm2_keep]
} -result {0 0 0}

# checks that cannot run
test gds_missing {a missing GDS fails and prints no count} -body {
    rules_check [file join $rules_work no_such.gds]
} -result {2 none none}

test gds_garbled {a GDS that is not a stream fails} -body {
    set gds [file join $rules_work garbled.gds]
    set channel [open $gds w]
    puts $channel "this is not a GDS stream"
    close $channel
    rules_check $gds
} -result {2 none none}

test gds_two_tops {a GDS with two top cells fails} -body {
    rules_check [rules_draw rules_two_tops]
} -result {2 none none}

test python_missing {a missing interpreter fails} -setup {
    set gds [rules_draw rules_m1_keep]
    set saved [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
    set env(PYTHON_EXE) [file join $rules_work no_such_python]
} -body {
    rules_check $gds
} -cleanup {
    if {$saved eq ""} {
        unset env(PYTHON_EXE)
    } else {
        set env(PYTHON_EXE) $saved
    }
} -result {2 none none}

# garbled reports
proc rules_report_variant {from to} {
    global root rules_work
    set report [file join $root build rules rules_m1_break.lyrdb]
    if {![file isfile $report]} {
        rules_check [rules_draw rules_m1_break]
    }
    set channel [open $report r]
    set content [read $channel]
    close $channel
    set changed [regsub $from $content $to content]
    if {!$changed} {
        error "the report has no $from to change"
    }
    set path [file join $rules_work variant.lyrdb]
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
    return $path
}

test report_counts {the report of m1_break reads as two metal1 markers} -body {
    rules_check [rules_draw rules_m1_break]
    set found [rules::read_report [file join $root build rules rules_m1_break.lyrdb]]
    list [llength [dict get $found lu_b]] [lsort [lmap marker [dict get $found wide_space] {lindex $marker 0}]]
} -result {0 {wide_space_metal1 wide_space_metal1}}

test report_no_section {a report without the topmetal2 section fails} -body {
    rules::read_report [rules_report_variant {<name>wide_space_topmetal2</name>} {<name>other</name>}]
} -returnCodes error -match glob -result {*lacks the section wide_space_topmetal2}

test report_bad_value {a marker without coordinates fails} -body {
    rules::read_report [rules_report_variant {polygon: \([^)]*\)} {polygon: (none)}]
} -returnCodes error -match glob -result {*unreadable item in wide_space_metal1*}

test report_cut {a report cut short fails} -body {
    rules::read_report [rules_report_variant {</report-database>} {}]
} -returnCodes error -match glob -result {*is no report database}

test report_missing {a missing report fails} -body {
    rules::read_report [file join $rules_work no_such.lyrdb]
} -returnCodes error -match glob -result {report * is missing}

cleanupTests
