source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot toggle.raw]
set time [rawfile::vector $plot time]
set tank [rawfile::vector $plot tank]
set divided [rawfile::vector $plot divided]
set enable [rawfile::vector $plot enable]
# from before the rising quad_en to the end
set from 30e-9
set level [expr {[measure::peak $time $divided $from] / 2.0}]

# both quad_en edges must lie in the span read
lassign [measure::pulse $time $enable $from] rise fall

# every div_clk period against two tank periods
set f_tank [measure::frequency $time $tank $from]
set edges [measure::crossings $time $divided $level rise $from]
if {[llength $edges] < 3} {
    error "too few div_clk edges after $from s ([llength $edges])"
}
set slips {}
foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
    lappend slips [expr {abs(($later - $earlier) * $f_tank - 2.0)}]
}
puts "note: [llength $slips] div_clk periods from [format %.1f [expr {$from * 1e9}]] ns, quad_en up at [format %.1f [expr {$rise * 1e9}]] ns and down at [format %.1f [expr {$fall * 1e9}]] ns"
measure::report toggle_slip_cycles [lindex [measure::worst $slips max] 1]
