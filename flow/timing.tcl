# one corner per session, so no clock latency mixes the two corners
set corner $env(GAURIX_CORNER)
set results $env(GAURIX_RESULTS)
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2

# slow with the wiring 11% above nominal RC, fast 11% below
switch $corner {
    slow {
        set lib $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
        set rc_factor 1.11
    }
    fast {
        set lib $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
        set rc_factor 0.89
    }
    default {
        error "unknown corner $corner"
    }
}

read_liberty $lib
read_db $results/6_final.odb
read_sdc $env(GAURIX_SDC)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
set spef $env(GAURIX_WORK)/$corner.spef
write_spef $spef
read_spef $spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
check_setup -verbose

# slack in ns, the time unit of the Liberty
puts "figure $corner setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure $corner hold [sta::format_time [sta::worst_slack_cmd min] 4]"
if {$corner eq "slow"} {
    puts "figure antenna [check_antennas]"
    set cells 0
    foreach instance [[ord::get_db_block] getInsts] {
        if {![[$instance getMaster] isFiller]} {
            incr cells
        }
    }
    puts "figure cells $cells"
    set die [[ord::get_db_block] getDieArea]
    puts "figure die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]"
}
