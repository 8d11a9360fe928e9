# sleep and wake runs of the cal bench, which share its model parameters and core build-up

# rail deck: awake from the operating point, pd high at wake_sleep, low at wake_time
# the pd edges sit a quarter of a reference period after a rising edge, as in the logic runs
set wake_sleep [expr {$ref_delay + 26 / $reference + 0.25 / $reference}]
set wake_time [expr {$ref_delay + 130 / $reference + 0.25 / $reference}]
set wake_stop [expr {$wake_time + 6e-6}]
set wake_loads {full 11.3u light 92.3u}

# fast_start as the logic drives it: high from pd rising until settle minus
# bypass_lead cycles after pd falls, counted as the reset release is
proc wake_fast_fall {t_wake} {
    global settle bypass_lead
    edge_after $t_wake [expr {3 + $settle - $bypass_lead}]
}

proc wake_rail_deck {load_length} {
    global vdd vdig wake_sleep wake_time wake_stop
    set edge 1e-9
    set t_fast [wake_fast_fall $wake_time]
    set text [model::deck_head "gaurix wake, rail from the sleep state" {}]
    append text "vsup vsrc 0 $vdd\nrsup vsrc vdd 0.5\nvdig vdd_dig 0 $vdig\n"
    append text "vpd pd_src 0 pwl(0 0 $wake_sleep 0 [expr {$wake_sleep + $edge}] $vdig $wake_time $vdig [expr {$wake_time + $edge}] 0)\n"
    append text "rpd pd_src pd 1k\n"
    append text "vfs fs_src 0 pwl(0 0 $wake_sleep 0 [expr {$wake_sleep + $edge}] $vdig $t_fast $vdig [expr {$t_fast + $edge}] 0)\n"
    append text "rfs fs_src fast_start 1k\n"
    append text "xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap\n"
    append text "xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator\n"
    append text "xload vreg 0 0 rppd w=20u l=$load_length\n"
    append text "xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u\n"
    append text "xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
    append text "xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
    append text ".control\nset num_threads=1\noption method=gear\nsave v(vreg) v(vbg) v(pd) v(fast_start)\n"
    append text "tran 1n $wake_stop 0 2n\nwrite wake_rail.raw v(vreg) v(vbg) v(pd) v(fast_start)\necho \"model run done\"\n.endc\n.end\n"
    return $text
}

# the logic's inputs for a cold wake: asleep and in reset from time zero, both released at t_wake
proc cold_sources {t_wake t_start} {
    global vdd vdig
    dict create \
        supply "0 $vdd 1 $vdd" \
        reset "0 0 $t_wake 0 [expr {$t_wake + 0.5e-9}] $vdig" \
        pd "0 $vdig $t_wake $vdig [expr {$t_wake + 0.5e-9}] 0" \
        run "0 0 $t_start 0 [expr {$t_start + 0.1e-9}] $vdig"
}

# a warm wake: calibrated from the supply ramp, asleep from t_sleep to t_wake with div_clk held
# off, and div_clk back at the transistor start-up time after the wake
proc warm_sources {t_start t_sleep t_wake t_restart} {
    global vdd vdig ramp t_release
    set edge 0.5e-9
    dict create \
        supply "0 0 $ramp $vdd" \
        reset "0 0 $t_release 0 [expr {$t_release + $edge}] $vdig" \
        pd "0 0 $t_sleep 0 [expr {$t_sleep + $edge}] $vdig $t_wake $vdig [expr {$t_wake + $edge}] 0" \
        run "0 0 $t_start 0 [expr {$t_start + 0.1e-9}] $vdig $t_sleep $vdig [expr {$t_sleep + 0.1e-9}] 0 $t_restart 0 [expr {$t_restart + 0.1e-9}] $vdig"
}

# awake levels, peak and settling of one wake rail run
proc wake_rail_result {folder} {
    global wake_sleep wake_time wake_stop rail_band bias_band
    set plot [rawfile::read [file join $folder wake_rail.raw]]
    set time [rawfile::vector $plot time]
    set rail [rawfile::vector $plot v(vreg)]
    set bias [rawfile::vector $plot v(vbg)]
    set awake_from [expr {$wake_sleep - 0.5e-6}]
    set result [dict create \
        rail_awake [measure::mean $time $rail $awake_from $wake_sleep] \
        bias_awake [measure::mean $time $bias $awake_from $wake_sleep] \
        rail_asleep [measure::mean $time $rail [expr {$wake_time - 0.2e-6}] $wake_time] \
        bias_asleep [measure::mean $time $bias [expr {$wake_time - 0.2e-6}] $wake_time] \
        peak [measure::peak $time $rail $wake_time]]

    # the run after pd falls, for the settling times
    set first [lsearch -sorted -real -bisect $time $wake_time]
    set after_time [lrange $time $first end]
    # a waveform that never leaves its band after pd falls has settled at the fall
    dict set result t_rail [expr {max($wake_time, [lindex [settled_time $after_time [lrange $rail $first end] $rail_band] 0])}]
    dict set result t_bias [expr {max($wake_time, [lindex [settled_time $after_time [lrange $bias $first end] $bias_band] 0])}]
    dict set result time $time
    dict set result rail $rail
    dict set result bias $bias
    return $result
}

# first rise of a logic level after a time, or an error naming what never happened
proc rise_after {time values when what} {
    set rises [measure::crossings $time $values 0.5 rise $when]
    if {[llength $rises] == 0} {
        error "$what never rose after [format %.3f [expr {$when * 1e6}]] us"
    }
    return [lindex $rises 0]
}

proc fall_after {time values when what} {
    set falls [measure::crossings $time $values 0.5 fall $when]
    if {[llength $falls] == 0} {
        error "$what never fell after [format %.3f [expr {$when * 1e6}]] us"
    }
    return [lindex $falls 0]
}

# code on the bank pins at a time
proc code_at {plot time when} {
    global vdig
    set code 0
    foreach bit {3 2 1 0} {
        if {[level_at $time [rawfile::vector $plot v(code$bit)] $when] > $vdig / 2.0} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}
