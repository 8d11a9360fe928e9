namespace eval rules {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sections {
        lu_b {lu_b}
        wide_space {
            wide_space_metal1 wide_space_metal1_10um wide_space_metal2 wide_space_metal2_10um
            wide_space_metal3 wide_space_metal3_10um wide_space_metal4 wide_space_metal4_10um
            wide_space_metal5 wide_space_metal5_10um wide_space_topmetal2
        }
    }
}

proc rules::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    return python3
}

proc rules::run {gds report} {
    variable root
    if {![file isfile $gds]} {
        error "GDS $gds is missing"
    }
    file delete $report
    file mkdir [file dirname $report]
    set script [file join $root layout own_rules.py]
    if {[catch {exec [python] $script $gds $report 2>@1} output]} {
        error "own rule script failed on $gds:\n$output"
    }
    return $output
}

# items by section
proc rules::read_report {path} {
    variable sections
    if {![file isfile $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set content [read $channel]
    close $channel
    if {![regexp {<report-database>(.*)</report-database>} $content -> body]} {
        error "report $path is no report database"
    }
    if {![regexp {<categories>(.*?)</categories>\s*<cells>} $body -> listing]} {
        error "report $path lists no categories"
    }
    set categories {}
    foreach {-> name} [regexp -all -inline {<category>\s*<name>'?([^<']*)'?</name>} $listing] {
        lappend categories $name
    }

    set found {}
    foreach {section names} $sections {
        foreach name $names {
            if {$name ni $categories} {
                error "report $path lacks the section $name"
            }
        }
        dict set found $section {}
    }

    regexp {<items>(.*)</items>} $body -> items
    foreach {-> item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> name]} {
            error "report $path has an item without a category"
        }
        set section ""
        dict for {candidate names} $sections {
            if {$name in $names} {
                set section $candidate
            }
        }
        if {$section eq ""} {
            error "report $path has an item in the unknown category $name"
        }
        if {![regexp {<value>\s*(?:polygon|box|edge-pair|edge):\s*([^<]*)</value>} $item -> value]} {
            error "report $path has an unreadable item in $name"
        }
        set numbers [regexp -all -inline -- {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?} $value]
        if {[llength $numbers] < 4 || [llength $numbers] % 2} {
            error "report $path has an unreadable item in $name: $value"
        }
        set xs {}
        set ys {}
        foreach {x y} $numbers {
            lappend xs $x
            lappend ys $y
        }
        set xs [lsort -real $xs]
        set ys [lsort -real $ys]
        dict lappend found $section [list $name [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
    }
    return $found
}

proc rules::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        puts stderr "usage: check_rules.tcl GDS"
        return 2
    }
    set gds [file normalize [lindex $arguments 0]]
    set report [file join $root build rules [file rootname [file tail $gds]].lyrdb]

    if {[catch {
        run $gds $report
        read_report $report
    } found]} {
        puts stderr "check_rules: $found"
        puts stderr "check_rules: the check did not run, so it fails"
        return 2
    }

    set total 0
    dict for {section markers} $found {
        foreach marker $markers {
            lassign $marker name left bottom right top
            puts [format "%s violation at (%.3f, %.3f) to (%.3f, %.3f) um" $name $left $bottom $right $top]
        }
    }
    dict for {section markers} $found {
        puts "${section}_violations = [llength $markers]"
        incr total [llength $markers]
    }
    puts "report: $report"
    return [expr {$total > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
