source [file join [file dirname [info script]] measure.tcl]

# leeson: L = 2FkT/Ps * (1 + (f0 / (2 Q df))^2), with F from .noise at the operating point
set boltzmann 1.380649e-23
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
set coil_henry 5e-9
set offset 1e6
set settled 80e-9

set plot [measure::plot pn_tran.raw]
set time [rawfile::vector $plot time]
set tank [rawfile::vector $plot tank]
set carrier [measure::frequency $time $tank $settled]
set amplitude [measure::amplitude $time $tank $settled]
set tail [expr {abs([measure::mean $time [rawfile::vector $plot tail] $settled [lindex $time end]])}]

# a current-switched pair drives (2/pi) I into the differential tank
set resistance [expr {acos(-1) * $amplitude / (2.0 * $tail)}]
set quality [expr {$resistance / (2 * acos(-1) * $carrier * $coil_henry)}]
set power [expr {$amplitude ** 2 / (2.0 * $resistance)}]

# tank noise current from .noise over the same small-signal impedance
set density [lindex [rawfile::vector [measure::plot pn_noise.raw] density] 0]
set impedance [lindex [rawfile::vector [measure::plot pn_ac.raw] impedance] 0]
set noise_current [expr {($density / $impedance) ** 2}]
set factor [expr {$noise_current / (4 * $boltzmann * $kelvin / $resistance)}]

set ratio [expr {$carrier / (2 * $quality * $offset)}]
set phase_noise [expr {10 * log10(2 * $factor * $boltzmann * $kelvin / $power * (1 + $ratio ** 2))}]

puts "note: phase noise is a Leeson estimate from .noise at the operating point, not a periodic noise analysis"
measure::report tank_rp_ohm $resistance
measure::report loaded_q $quality
measure::report noise_factor_db [expr {10 * log10($factor)}]
measure::report pn_1mhz_dbc $phase_noise

# divider, over the same settled span: a locked divider reads about 0.001%, one slipped
# cycle in the 80 ns span about 1.5%
set divided [measure::frequency $time [rawfile::vector $plot divided] $settled [expr {$::env(SIGNOFF_VDIG) / 2.0}]]
measure::report f_div_mhz [expr {$divided / 1e6}]
measure::report div_ratio_error_pct [expr {abs(2.0 * $divided / $carrier - 1.0) * 100.0}]
