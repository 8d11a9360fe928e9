source [file join [file dirname [info script]] model_params.tcl]

set directory [model::environment SIGNOFF_DIR]
set vdd [model::environment SIGNOFF_VDD]
set vdig [model::environment SIGNOFF_VDIG]

# supply ramp and calibration inputs
set ramp 1e-6
set t_3v [expr {$ramp * 3.0 / $vdd}]
set reference 26e6
set ref_delay 5e-9
set settle 96
set bypass_lead 32
set targets {282 915.0 267 868.3}

# the rail and bias settle within this of their final value
set rail_band 5e-3
set bias_band 2e-3

# reset is released 0.5 ns after the supply reaches 3.0 V, and the logic's
# synchroniser and first sequencer cycle take three reference edges, so fast_start
# falls bypass_lead cycles before the first window at the reference edge counted here
proc edge_after {time count} {
    global reference ref_delay
    set first [expr {int(ceil(($time - $ref_delay) * $reference))}]
    return [expr {$ref_delay + ($first + $count - 1) / $reference}]
}
set t_release [expr {$t_3v + 0.5e-9}]
set t_fall [edge_after $t_release [expr {3 + $settle - $bypass_lead}]]
set t_window [edge_after $t_release [expr {3 + $settle}]]

# rail from the supply ramp at a coarse step, every node discharged, full load
proc rail_deck {} {
    global vdd vdig ramp t_3v t_fall
    set stop [expr {$t_fall + 3e-6}]
    set text [model::deck_head "gaurix calibration, rail start-up from the supply ramp" {}]
    append text "vsup vsrc 0 pwl(0 0 $ramp $vdd)\nrsup vsrc vdd 0.5\nvdig vdd_dig 0 $vdig\n"
    append text "vfs fs_src 0 pwl(0 0 $t_3v 0 [expr {$t_3v + 1e-9}] $vdig $t_fall $vdig [expr {$t_fall + 1e-9}] 0)\n"
    append text "rfs fs_src fast_start 1k\n"
    append text "xbg vdd vdd_dig 0 pd vbg ibn_vco ibp_buf ibp_div bandgap\n"
    append text "xreg vdd vdd_dig 0 vbg fast_start pd vreg regulator\nrpd pd 0 1k\n"
    append text "xload vreg 0 0 rppd w=20u l=11.3u\n"
    append text "xvco ibn_vco ibn_vco vreg vreg sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u\n"
    append text "xbuf ibp_buf ibp_buf 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
    append text "xdiv ibp_div ibp_div 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u\n"
    append text ".ic v(vdd)=0 v(vreg)=0 v(vbg)=0 v(ibn_vco)=0 v(ibp_buf)=0 v(ibp_div)=0\n"
    append text ".ic v(xbg.hz)=0 v(xbg.xcell.md)=0 v(xbg.xcell.pz)=0 v(xbg.xcell.kick)=0 v(xbg.xcell.vcas)=0 v(xbg.xcell.nd)=0\n"
    append text ".ic v(xbg.xcell.ad)=0 v(xbg.xcell.ao)=0 v(xbg.xcell.vpm)=0 v(xbg.xcell.vpc)=0 v(xbg.xcell.pb)=0\n"
    append text ".ic v(xreg.fb)=0 v(xreg.xcell.pg)=0 v(xreg.xcell.vref)=0 v(xreg.xcell.ok)=0 v(xreg.xcell.pb)=0 v(xreg.xcell.swon)=0\n"
    append text ".control\nset num_threads=1\noption method=gear\nsave v(vreg) v(vbg)\n"
    append text "tran 1n $stop 0 2n uic\nwrite cal_rail.raw v(vreg) v(vbg)\necho \"model run done\"\n.endc\n.end\n"
    return $text
}

# last time a waveform lies outside band of its mean over the last 0.5 us
proc settled_time {time values band} {
    set stop [lindex $time end]
    set final [measure::mean $time $values [expr {$stop - 0.5e-6}] $stop]
    set last 0.0
    foreach t $time v $values {
        if {abs($v - $final) > $band} {
            set last $t
        }
    }
    if {$last >= $stop - 0.5e-6} {
        error "the waveform has not settled within [expr {$band * 1e3}] mV by the end of the run"
    }
    return [list $last $final]
}

# first time the tank envelope reaches 90% of its settled amplitude
proc build_up {time tank from} {
    set settled [measure::amplitude $time $tank $from]
    foreach t $time v $tank {
        if {$v > 0.9 * $settled} {
            return $t
        }
    }
    error "the tank never reached 90% of its settled amplitude"
}

# the compiled model with the logic in d_cosim; sources holds the piecewise-linear
# points of supply, reset, pd and run (div_clk held off until the transistor start-up)
proc logic_deck {title card target sources stop} {
    global vdig settle reference ref_delay
    set bits {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($settle >> $bit) & 1 ? "high" : "low"}]
    }
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($target >> $bit) & 1 ? "high" : "low"}]
    }
    set period [expr {1.0 / $reference}]
    set text "$title\n"
    append text ".include [model::environment SIGNOFF_HEADER]\n$card\n"
    append text "vsupply supply_source 0 pwl([dict get $sources supply])\nrsupply supply_source vdd 0.5\n"
    append text "vtune_source tune_source 0 0.6\nrtune tune_source vtune 1k\n"
    append text "vref ref_source 0 pulse(0 $vdig $ref_delay 100p 100p [expr {$period / 2.0 - 100e-12}] $period)\n"
    append text "rref ref_source ref_pin 100\ncref ref_pin 0 20f\n"
    append text "vreset reset_source 0 pwl([dict get $sources reset])\nrreset reset_source reset_pin 1k\n"
    append text "vpd pd_source 0 pwl([dict get $sources pd])\nrpd pd_source pd_pin 1k\n"
    append text "vrun run 0 pwl([dict get $sources run])\n"
    append text "nvco vdd 0 vtune code3 code2 code1 code0 run div_clk f_ghz gaurix_model\n"
    append text "vhigh high 0 $vdig\nvlow low 0 0\n"
    append text "abridge \[ref_pin div_clk reset_pin pd_pin [join $bits]\] \[ref div rst_n sleep s7 s6 s5 s4 s3 s2 s1 s0 t8 t7 t6 t5 t4 t3 t2 t1 t0\] to_digital\n"
    append text ".model to_digital adc_bridge(in_low=[expr {0.4 * $vdig}] in_high=[expr {0.6 * $vdig}] rise_delay=10p fall_delay=10p)\n"
    append text "acal \[s7 s6 s5 s4 s3 s2 s1 s0 t8 t7 t6 t5 t4 t3 t2 t1 t0 sleep rst_n div ref\] \[k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 gate fast range_error done c3 c2 c1 c0\] null calibration\n"
    append text ".model calibration d_cosim(simulation=\"[file join $model::root build cosim gaurix_cal_cosim.so]\" delay=10p)\n"
    append text "adrive_high \[c3\] \[code3_drive\] to_pins_high\nadrive_low \[c2 c1 c0\] \[code2_drive code1_drive code0_drive\] to_pins_low\n"
    append text ".model to_pins_high dac_bridge(out_low=0 out_high=$vdig out_undef=$vdig t_rise=50p t_fall=50p)\n"
    append text ".model to_pins_low dac_bridge(out_low=0 out_high=$vdig out_undef=0 t_rise=50p t_fall=50p)\n"
    foreach bit {3 2 1 0} {
        append text "rcode$bit code${bit}_drive code$bit 200\n"
    }
    append text "areport \[done range_error fast gate\] \[done_level error_level fast_level gate_level\] to_levels\n"
    append text ".model to_levels dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)\n"
    append text ".option method=trap\n.control\nset num_threads=1\n"
    append text "save code3 code2 code1 code0 done_level error_level fast_level gate_level f_ghz pd_pin\n"
    append text "tran 25p $stop 0 25p\nwrite cal_logic.raw\necho \"model run done\"\n.endc\n.end\n"
    return $text
}

# the calibration from the supply ramp
proc ramp_sources {t_start} {
    global vdd vdig ramp t_release
    dict create \
        supply "0 0 $ramp $vdd" \
        reset "0 0 $t_release 0 [expr {$t_release + 0.5e-9}] $vdig" \
        pd "0 0" \
        run "0 0 $t_start 0 [expr {$t_start + 0.1e-9}] $vdig"
}

source [file join [file dirname [info script]] wake.tcl]

# level of a saved vector at time, from the sample at or after it
proc level_at {time values when} {
    foreach t $time v $values {
        if {$t >= $when} {
            return $v
        }
    }
    error "the run ends before [expr {$when * 1e6}] us"
}

proc main {} {
    global directory vdd vdig t_3v t_fall t_window targets rail_band bias_band
    global reference ref_delay wake_time wake_loads

    # transistor start-up: the rail at a coarse step, and beside it the oscillator's build-up at the
    # bench step from the operating point of that rail, 100 ns of the core bench
    set core [model::start $directory cal_core [model::adapt tb/core.spice 100n]]
    set rail [model::start $directory cal_rail [rail_deck]]
    set wakes {}
    foreach {load length} $wake_loads {
        lappend wakes $load [model::start $directory wake_rail_$load [wake_rail_deck $length]]
    }
    set model::jobs 1
    if {[catch {model::parameters $directory} parameters options]} {
        catch {model::finish $core}
        catch {model::finish $rail}
        foreach {load run} $wakes {
            catch {model::finish $run}
        }
        return -options $options $parameters
    }
    set card [model::card $parameters gaurix_model]

    lassign [model::finish $rail] log rail_cpu
    set plot [rawfile::read [file join $directory cal_rail cal_rail.raw]]
    set time [rawfile::vector $plot time]
    lassign [settled_time $time [rawfile::vector $plot v(vreg)] $rail_band] t_rail vrail
    lassign [settled_time $time [rawfile::vector $plot v(vbg)] $bias_band] t_bias vbg
    if {$t_rail < $t_fall || $t_bias < $t_fall} {
        puts "note: the rail and bandgap had settled before fast_start fell"
    }
    set t_supply [expr {max($t_rail, $t_bias)}]

    lassign [model::finish $core] log core_cpu
    set plot [rawfile::read [file join $directory cal_core core.raw]]
    set tank_time [rawfile::vector $plot time]
    set t_oscillator [build_up $tank_time [rawfile::vector $plot tank] 60e-9]
    set t_start [expr {$t_supply + $t_oscillator}]

    measure::report rail_settled_us [expr {($t_supply - $t_3v) * 1e6}]
    measure::report build_up_ns [expr {$t_oscillator * 1e9}]
    measure::report startup_us [expr {($t_start - $t_3v) * 1e6}]
    measure::report window_us [expr {($t_window - $t_3v) * 1e6}]
    if {$t_start >= $t_window} {
        error "the transistor start-up ends [format %.2f [expr {($t_start - $t_3v) * 1e6}]] us after the supply reaches 3.0 V, after the first window opens at [format %.2f [expr {($t_window - $t_3v) * 1e6}]] us"
    }

    # model and logic, one run a target
    set stop [expr {$t_3v + 10e-6}]
    set decks {}
    foreach {target frequency} $targets {
        lappend decks cal_$target [logic_deck "gaurix calibration, model with the logic from the supply ramp" \
            $card $target [ramp_sources $t_start] $stop]
    }
    set model::jobs 2
    set results [model::simulate $directory $decks]

    set chosen {}
    set cpu [expr {$rail_cpu + $core_cpu + [dict get $parameters info cpu_s]}]
    foreach {target frequency} $targets {
        set cpu [expr {$cpu + [lindex [dict get $results cal_$target] 1]}]
        set plot [rawfile::read [file join $directory cal_$target cal_logic.raw]]
        set time [rawfile::vector $plot time]
        set rises [measure::crossings $time [rawfile::vector $plot v(done_level)] 0.5 rise]
        if {[llength $rises] == 0} {
            error "calibration to $target counts never set done within 10 us"
        }
        set t_done [lindex $rises 0]
        set code [code_at $plot $time [expr {$t_done + 20e-9}]]
        set range_error [expr {[level_at $time [rawfile::vector $plot v(error_level)] [expr {$t_done + 20e-9}]] > 0.5}]
        dict set chosen $target [dict create code $code done [expr {$t_done - $t_3v}] range_error $range_error frequency $frequency]
    }

    # reach of each chosen band, from the model's band at that code
    set codes [lsort -unique -integer [lmap {target entry} $chosen {dict get $entry code}]]
    set result [model::simulate $directory [list cal_band [model::band_deck "gaurix calibration, chosen bands of the model" $card $codes]]]
    set middle [lsearch -real $model::table_tunes 0.6]
    set bands {}
    dict for {code values} [model::bands [lindex [dict get $result cal_band] 0] $codes] {
        dict set bands $code [list [lindex $values 0] [lindex $values $middle] [lindex $values end]]
    }
    set cpu [expr {$cpu + [lindex [dict get $result cal_band] 1]}]

    set worst_reach Inf
    set worst_done 0.0
    foreach {target frequency} $targets {
        set entry [dict get $chosen $target]
        set code [dict get $entry code]
        lassign [dict get $bands $code] high middle low
        set reach [expr {min($high - $frequency, $frequency - $low)}]
        set done [dict get $entry done]
        puts [format "note: target %d (%.1f MHz): code %d, %.1f to %.1f MHz over 0.2 to 1.0 V, done %.2f us, range_error %d" \
            $target $frequency $code $low $high [expr {$done * 1e6}] [dict get $entry range_error]]
        if {$target == 282} {
            measure::report code $code %d
            measure::report f_code_mhz $middle
        }
        measure::report code_$target $code %d
        measure::report done_${target}_us [expr {$done * 1e6}]
        measure::report reach_${target}_mhz $reach
        measure::report range_error_$target [dict get $entry range_error] %d
        set worst_reach [expr {min($worst_reach, $reach)}]
        set worst_done [expr {max($worst_done, $done)}]
    }
    measure::report done_us [expr {$worst_done * 1e6}]
    measure::report reach_margin_mhz $worst_reach

    # wake from the sleep state: the transistor rail at both loads
    set rails {}
    foreach {load run} $wakes {
        lassign [model::finish $run] log wake_cpu
        set cpu [expr {$cpu + $wake_cpu}]
        dict set rails $load [wake_rail_result [file join $directory wake_rail_$load]]
    }
    set t_settled 0.0
    set peak 0.0
    dict for {load result} $rails {
        set t_settled [expr {max($t_settled, [dict get $result t_rail], [dict get $result t_bias])}]
        set peak [expr {max($peak, [dict get $result peak])}]
        puts [format "note: wake at %s load: awake rail %.4f V and vbg %.4f V, asleep %.4f V and %.4f V, peak %.4f V" \
            $load [dict get $result rail_awake] [dict get $result bias_awake] \
            [dict get $result rail_asleep] [dict get $result bias_asleep] [dict get $result peak]]
    }
    # the wake must start from the sleep state, with the rail and the reference discharged
    dict for {load result} $rails {
        if {[dict get $result rail_asleep] > 0.02 || [dict get $result bias_asleep] > 0.02} {
            error [format "at %s load the rail (%.3f V) or vbg (%.3f V) is not discharged before the wake" \
                $load [dict get $result rail_asleep] [dict get $result bias_asleep]]
        }
    }
    set start_after [expr {$t_settled - $wake_time + $t_oscillator}]
    measure::report wake_rail_settled_us [expr {($t_settled - $wake_time) * 1e6}]
    measure::report wake_startup_us [expr {$start_after * 1e6}]
    measure::report wake_peak_v $peak

    # cold and warm wake of the model with the logic, pd falling a quarter period after a
    # reference edge as in the rail runs; the warm one sleeps 0.5 us after the ramp's calibration
    set period [expr {1.0 / $reference}]
    set cold_wake [expr {$ref_delay + 26 * $period + 0.25 * $period}]
    set warm_sleep [expr {$ref_delay + ceil(($t_3v + $worst_done + 0.5e-6 - $ref_delay) * $reference) * $period + 0.25 * $period}]
    set warm_wake [expr {$warm_sleep + 52 * $period}]
    set target [lindex $targets 0]
    set decks [list \
        wake_cold [logic_deck "gaurix cold wake, model with the logic" $card $target \
            [cold_sources $cold_wake [expr {$cold_wake + $start_after}]] [expr {$cold_wake + 10e-6}]] \
        wake_warm [logic_deck "gaurix warm wake, model with the logic" $card $target \
            [warm_sources $t_start $warm_sleep $warm_wake [expr {$warm_wake + $start_after}]] [expr {$warm_wake + 6e-6}]]]
    set results [model::simulate $directory $decks]
    dict for {name result} $results {
        set cpu [expr {$cpu + [lindex $result 1]}]
    }

    set plot [rawfile::read [file join $directory wake_cold cal_logic.raw]]
    set time [rawfile::vector $plot time]
    set t_done [rise_after $time [rawfile::vector $plot v(done_level)] $cold_wake "done of the cold wake"]
    set cold_code [code_at $plot $time [expr {$t_done + 20e-9}]]
    puts [format "note: cold wake: code %d, done %.3f us after pd fell" $cold_code [expr {($t_done - $cold_wake) * 1e6}]]
    measure::report wake_cold_done_us [expr {($t_done - $cold_wake) * 1e6}]

    set plot [rawfile::read [file join $directory wake_warm cal_logic.raw]]
    set time [rawfile::vector $plot time]
    set done [rawfile::vector $plot v(done_level)]
    if {[level_at $time $done [expr {$warm_sleep - 20e-9}]] < 0.5} {
        error "the warm-wake run is not calibrated when pd rises"
    }
    set kept [code_at $plot $time [expr {$warm_sleep - 20e-9}]]
    set t_ready [rise_after $time $done $warm_wake "done of the warm wake"]
    set t_fast [fall_after $time [rawfile::vector $plot v(fast_level)] $warm_wake "fast_start of the warm wake"]
    if {[fall_after $time $done $warm_sleep "done at the sleep"] > $warm_wake} {
        error "done stayed high through the sleep"
    }
    set woken [code_at $plot $time [expr {$t_ready + 20e-9}]]
    if {$woken != $kept} {
        error "the warm wake came back on code $woken, not the kept code $kept"
    }
    # the rail runs lower fast_start as the logic does, which this run checks
    set fast_expected [expr {[wake_fast_fall $warm_wake] - $warm_wake}]
    if {abs(($t_fast - $warm_wake) - $fast_expected) > 0.5 * $period} {
        error [format "the logic lowered fast_start %.3f us after pd fell, the rail runs at %.3f us" \
            [expr {($t_fast - $warm_wake) * 1e6}] [expr {$fast_expected * 1e6}]]
    }
    set ready [expr {$t_ready - $warm_wake}]
    puts [format "note: warm wake: code %d kept, fast_start fell %.3f us and done rose %.3f us after pd fell" \
        $kept [expr {($t_fast - $warm_wake) * 1e6}] [expr {$ready * 1e6}]]
    measure::report wake_ready_us [expr {$ready * 1e6}]

    # rail and vbg against their awake levels from the ready time on
    set rail_error 0.0
    set bias_error 0.0
    dict for {load result} $rails {
        set time [dict get $result time]
        set when [expr {$wake_time + $ready}]
        set rail_error [expr {max($rail_error, [measure::departure $time [dict get $result rail] [dict get $result rail_awake] $when])}]
        set bias_error [expr {max($bias_error, [measure::departure $time [dict get $result bias] [dict get $result bias_awake] $when])}]
    }
    measure::report wake_rail_error_mv [expr {$rail_error * 1e3}]
    measure::report wake_vbg_error_mv [expr {$bias_error * 1e3}]
    measure::report cal_cpu_s $cpu %.1f
}

if {[catch main message]} {
    puts stderr "cal bench: $message"
    exit 1
}
