source [file join [file dirname [info script]] model_params.tcl]

set directory [model::environment SIGNOFF_DIR]
set vdig [model::environment SIGNOFF_VDIG]
set settled 100e-9
set codes {}
for {set code 0} {$code < 16} {incr code} {
    lappend codes $code
}
set band_tunes {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}

# a deck of the compiled model at this corner
proc model_deck {title card body} {
    return "$title\n.include [model::environment SIGNOFF_HEADER]\n$card\n$body"
}

proc band_deck {card} {
    global codes band_tunes
    set body "vhigh high 0 {vdig}\nvlow low 0 0\nvsupply vdd 0 {vdd}\nvtune_source vtune 0 0.6\n"
    foreach code $codes {
        set lines {}
        foreach bit {3 2 1 0} {
            lappend lines [expr {($code >> $bit) & 1 ? "high" : "low"}]
        }
        append body "nvco$code vdd 0 vtune [join $lines] low clk$code f$code gaurix_model\n"
    }
    append body ".control\nset num_threads=1\n"
    append body "dc vtune_source [lindex $band_tunes 0] [lindex $band_tunes end] 0.1\n"
    foreach code $codes {
        append body "let f = v(f$code) * 1000\n"
        set points {}
        for {set index 0} {$index < [llength $band_tunes]} {incr index} {
            append body "let point$index = f\[$index\]\n"
            lappend points "\$&point$index"
        }
        append body "echo \"band_point $code [join $points]\"\n"
    }
    append body "echo \"model run done\"\n.endc\n.end\n"
    return [model_deck "gaurix model, band table" $card $body]
}

# div_clk is held low for 5 ns and then runs
proc transient_deck {card} {
    set body "vhigh high 0 {vdig}\nvlow low 0 0\nvsupply vdd 0 {vdd}\nvtune_source vtune 0 0.6\n"
    append body "vrun run 0 pwl(0 0 5n 0 5.1n {vdig})\n"
    append body "nvco vdd 0 vtune high low low low run clk fghz gaurix_model\n"
    append body "cload clk 0 10f\n"
    append body ".option method=trap\n.control\nset num_threads=1\n"
    append body "tran 5p 200n 0 5p\nwrite model_tran.raw v(clk) v(fghz)\necho \"model run done\"\n.endc\n.end\n"
    return [model_deck "gaurix model, divided output at code 8 and 0.6 V" $card $body]
}

proc main {} {
    global directory vdig settled codes band_tunes

    # the transistor run takes longest, so it starts first and the parameter runs go one at a time beside it
    # the core bench run for 200 ns and measured from 100 ns, longer than the core bench
    # itself, because its frequency is held to 0.3% of the model's
    set transistor [model::start $directory model_core [string map [list "\n.endc" "\necho \"model run done\"\n.endc" "tran 9p 160n 0 9p" "tran 9p 200n 0 9p"] [model::adapt tb/core.spice]]]
    set model::jobs 1
    if {[catch {model::parameters $directory} parameters options]} {
        catch {model::finish $transistor}
        return -options $options $parameters
    }
    set card [model::card $parameters gaurix_model]

    # terms of the tank capacitance
    foreach key {c_fixed c_bit0 c_bit1 c_bit2 c_bit3 c_pair_ls} {
        measure::report ${key}_pf [expr {[dict get $parameters $key] * 1e12}]
    }
    foreach tune {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0} {
        set key c_var_[string map {. p} $tune]
        measure::report ${key}_pf [expr {[dict get $parameters $key] * 1e12}]
    }
    measure::report c_rail_ff_v [expr {[dict get $parameters c_rail] * 1e15}]
    measure::report l_coil_nh [expr {[dict get $parameters l_coil] * 1e9}]
    measure::report r_coil_ohm [dict get $parameters r_coil]
    measure::report rail_3v3_v [dict get $parameters rail_3v3]
    measure::report rail_line_mv_v [expr {[dict get $parameters rail_line] * 1e3}]
    set info [dict get $parameters info]
    measure::report amp_balance_v [dict get $info amplitude]
    measure::report amp_gate_v [dict get $info gate_amplitude]
    measure::report f_drive_mhz [expr {[dict get $info drive_frequency] / 1e6}]
    set bits [expr {[dict get $info c_code0] + [dict get $parameters c_bit0] + [dict get $parameters c_bit1]
        + [dict get $parameters c_bit2] + [dict get $parameters c_bit3]}]
    puts "note: code 15 reads [format %.1f [expr {([dict get $info c_code15] - $bits) * 1e15}]] fF beside the sum of code 0 and the four bits"
    set channel [open [file join $directory model.card] w]
    puts $channel $card
    close $channel

    # band table and the model's own transient
    set results [model::simulate $directory [list model_band [band_deck $card] model_tran [transient_deck $card]]]
    set bands {}
    foreach values [model::lines [lindex [dict get $results model_band] 0] band_point [expr {[llength $band_tunes] + 1}]] {
        set code [lindex $values 0]
        set first [lindex $values 1]
        set middle [lindex $values 5]
        set last [lindex $values end]
        set code [expr {int($code)}]
        dict set bands $code [list $first $last]
        puts [format "note: code %2d at 0.2, 0.6 and 1.0 V: %.1f, %.1f, %.1f MHz" $code $first $middle $last]
        puts "note: band $code from 0.2 to 1.0 V in 0.1 V steps: [join [lmap value [lrange $values 1 end] {format %.2f $value}]] MHz"
    }
    if {[dict size $bands] != [llength $codes]} {
        error "the band run gave [dict size $bands] codes, not [llength $codes]"
    }
    lassign [model::overlap $bands] overlap where
    puts "note: least overlap between codes $where and [expr {$where + 1}]"
    measure::report overlap_min_pct $overlap

    set plot [rawfile::read [file join $directory model_tran model_tran.raw]]
    set f_model [expr {2.0 * [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot clk] 20e-9 [expr {$vdig / 2.0}]]}]

    # transistor macro
    lassign [model::finish $transistor] log transistor_cpu
    set plot [rawfile::read [file join $directory model_core core.raw]]
    set f_transistor [measure::frequency [rawfile::vector $plot time] [rawfile::vector $plot tank] $settled]

    measure::report f_model_mhz [expr {$f_model / 1e6}] %.4f
    measure::report f_transistor_mhz [expr {$f_transistor / 1e6}] %.4f
    measure::report mid_error_pct [expr {100.0 * abs($f_model - $f_transistor) / $f_transistor}]
    set cpu [dict get $info cpu_s]
    dict for {name result} $results {
        set cpu [expr {$cpu + [lindex $result 1]}]
    }
    measure::report parameter_cpu_s $cpu %.1f
    measure::report transistor_cpu_s $transistor_cpu %.1f
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
