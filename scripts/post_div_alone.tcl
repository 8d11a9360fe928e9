source [file join [file dirname [info script]] measure.tcl]

set plot [measure::plot div_alone.raw]
set time [rawfile::vector $plot time]
set settled 20e-9

set standin [measure::peak $time [rawfile::vector $plot v(amplitude)]]
if {$standin <= 0} {
    error "the deck has no stand-in tank amplitude for this corner"
}

proc differential {plot net} {
    measure::difference [rawfile::vector $plot v(${net}_p)] [rawfile::vector $plot v(${net}_n)]
}
set in_phase [differential $plot lo_i]
set quadrature [differential $plot lo_q]

# a stuck divider leaves only clock feedthrough at the outputs, which may still cross zero
foreach name {in_phase quadrature} {
    set swing [measure::amplitude $time [set $name] $settled]
    if {$swing < 0.1} {
        error "the $name output swings only [format %.3g $swing] V differential, so the divider does not toggle"
    }
}

# fin from the source node, because the kickback of a free-running divider
# reaches the tank nodes at twice its own frequency and would pass the ratio check
set fin [measure::frequency $time [rawfile::vector $plot v(tank_source_p)] $settled]
set reading [measure::quadrature $time $in_phase $quadrature $settled]
set f_out [dict get $reading frequency]

measure::report irr_db [dict get $reading irr_db]
measure::report phase_error_deg [dict get $reading error_deg]
measure::report gain_ratio_db [dict get $reading gain_db]
measure::report div_ratio_error_pct [expr {100 * abs(2 * $f_out / $fin - 1)}]
measure::report f_out_mhz [expr {$f_out / 1e6}]
measure::report lo_i_amp_v [measure::amplitude $time [rawfile::vector $plot v(lo_i_p)] $settled]
measure::report lo_q_amp_v [measure::amplitude $time [rawfile::vector $plot v(lo_q_p)] $settled]
