source [file join [file dirname [info script]] measure.tcl]

# tank capacitance at code 0 and with each bit alone, from the lines the run printed
set channel [open [measure::run_file run.log]]
set text [read $channel]
close $channel
set capacitance {}
foreach line [split $text \n] {
    if {[regexp {^bank_point (\d+) (\S+)$} [string trim $line] -> code value]} {
        if {![string is double -strict $value]} {
            error "the bank run printed '$value' for code $code"
        }
        dict set capacitance $code $value
    }
}
foreach code {0 1 2 4 8} {
    if {![dict exists $capacitance $code]} {
        error "the bank run printed no capacitance for code $code"
    }
}

# each bit's capacitance, and the code steps they give when the bits add up:
# the step into code n switches on its lowest zero bit and off every bit below it
set bits {}
for {set bit 0} {$bit < 4} {incr bit} {
    set value [expr {[dict get $capacitance [expr {1 << $bit}]] - [dict get $capacitance 0]}]
    lappend bits $value
    measure::report c_bit${bit}_ff [expr {$value * 1e15}]
}
set span [expr {[tcl::mathop::+ {*}$bits]}]
if {$span <= 0.0} {
    error "the bank's capacitance does not rise from code 0 to code 15"
}
set step [expr {$span / 15.0}]
set worst 0.0
set where 1
for {set code 1} {$code < 16} {incr code} {
    set delta 0.0
    for {set bit 0} {$bit < 4} {incr bit} {
        set weight [expr {(($code >> $bit) & 1) - ((($code - 1) >> $bit) & 1)}]
        set delta [expr {$delta + $weight * [lindex $bits $bit]}]
    }
    set dnl [expr {$delta / $step - 1.0}]
    if {abs($dnl) > abs($worst)} {
        set worst $dnl
        set where $code
    }
}
puts "note: largest departure [format %.3f $worst] LSB, in the step from code [expr {$where - 1}] to $where"
measure::report c_step_ff [expr {$step * 1e15}]
measure::report bank_dnl_lsb [expr {abs($worst)}]
