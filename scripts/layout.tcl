#!/usr/bin/env tclsh

# usage: tclsh scripts/layout.tcl [--draw-only] [BLOCK ...]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set draw_only [expr {"--draw-only" in $argv}]
set blocks [lsearch -all -inline -not -exact $argv --draw-only]
if {![llength $blocks]} {
    set blocks {vco_core div2}
}
foreach block $blocks {
    if {![file isfile layout/$block.tcl]} {
        puts stderr "no drawn block $block: layout/$block.tcl is missing"
        exit 2
    }
}
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
file mkdir build/layout

# draw
set failed {}
set drawn_blocks {}
foreach block $blocks {
    set drawn build/layout/${block}_magic.gds
    set gds build/layout/$block.gds
    set log build/layout/$block.magic.log
    file delete $drawn $gds
    set ::env([string toupper $block]_GDS) $drawn
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/$block.tcl </dev/null 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status || ![file isfile $drawn] || [regexp -line {^Error} $output]} {
        puts stderr "magic did not draw $block; see $log"
        lappend failed "$block drawing"
        continue
    }
    if {[catch {exec $python layout/finish_gds.py $drawn $gds >@ stdout 2>@ stderr}]} {
        puts stderr "finish_gds.py failed on $block"
        lappend failed "$block drawing"
        continue
    }
    file delete $drawn
    puts "wrote $gds"
    lappend drawn_blocks $block
}
if {$draw_only} {
    exit [expr {[llength $failed] > 0}]
}

foreach block $drawn_blocks {
    # magic's finger-by-finger netlist, merged into one device a multi-finger transistor
    if {[catch {exec signoff extract layout/extract.toml $block >@ stdout 2>@ stderr}]} {
        lappend failed "$block extraction"
        continue
    }
    if {[catch {exec [info nameofexecutable] scripts/merge_fingers.tcl build/extracted/$block.spice build/layout/$block.spice >@ stdout 2>@ stderr}]} {
        lappend failed "$block finger merge"
        continue
    }

    # kit's deck, match and extraction, then the own rule check
    if {[catch {exec signoff run signoff/$block.toml --only drc,lvs,pex >@ stdout 2>@ stderr}]} {
        lappend failed "$block signoff drc, lvs or pex"
    }
    if {[catch {exec [info nameofexecutable] layout/check_rules.tcl build/layout/$block.gds >@ stdout 2>@ stderr}]} {
        lappend failed "$block own rule check"
    }
}
if {[llength $failed]} {
    puts stderr "layout failed: [join $failed {, }]"
    exit 1
}
