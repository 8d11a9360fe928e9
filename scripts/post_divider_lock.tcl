source [file join [file dirname [info script]] measure.tcl]

# twice the divided frequency against the tank's over one span, as the core bench reads it,
# from 40 ns, when the tank amplitude is settled and both frequencies follow the same tank
set plot [measure::plot divider_lock.raw]
set time [rawfile::vector $plot time]
set from 40e-9

set frequency [measure::frequency $time [rawfile::vector $plot tank] $from]
set divided [measure::frequency $time [rawfile::vector $plot divided] $from [expr {$::env(SIGNOFF_VDIG) / 2.0}]]
measure::report f_div_mhz [expr {$divided / 1e6}]
measure::report div_ratio_error_pct [expr {abs(2.0 * $divided - $frequency) / $frequency * 100.0}]
