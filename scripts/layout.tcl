#!/usr/bin/env tclsh

# usage: tclsh scripts/layout.tcl [--draw-only]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set draw_only [expr {"--draw-only" in $argv}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set drawn build/layout/vco_core_magic.gds
set gds build/layout/vco_core.gds
file mkdir build/layout
file delete $drawn $gds

# draw
set ::env(VCO_CORE_GDS) $drawn
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc layout/vco_core.tcl </dev/null 2>@1} log]
set channel [open build/layout/magic.log w]
puts $channel $log
close $channel
if {$status || ![file isfile $drawn] || [regexp -line {^Error} $log]} {
    puts stderr "magic did not draw the core; see build/layout/magic.log"
    exit 1
}
if {[catch {exec $python layout/finish_gds.py $drawn $gds >@ stdout 2>@ stderr}]} {
    puts stderr "finish_gds.py failed"
    exit 1
}
file delete $drawn
puts "wrote $gds"
if {$draw_only} {
    exit 0
}

# magic's finger-by-finger netlist, merged into one device a multi-finger transistor
if {[catch {exec signoff extract layout/extract.toml vco_core >@ stdout 2>@ stderr}]} {
    puts stderr "signoff extract failed"
    exit 1
}
if {[catch {exec [info nameofexecutable] scripts/merge_fingers.tcl build/extracted/vco_core.spice build/layout/vco_core.spice >@ stdout 2>@ stderr}]} {
    puts stderr "merge_fingers.tcl failed"
    exit 1
}

# kit's deck, match and extraction, then the own rule check
set failed {}
if {[catch {exec signoff run signoff/vco_core.toml --only drc,lvs,pex >@ stdout 2>@ stderr}]} {
    lappend failed "signoff drc, lvs or pex"
}
if {[catch {exec [info nameofexecutable] layout/check_rules.tcl $gds >@ stdout 2>@ stderr}]} {
    lappend failed "own rule check"
}
if {[llength $failed]} {
    puts stderr "layout failed: [join $failed {, }]"
    exit 1
}
