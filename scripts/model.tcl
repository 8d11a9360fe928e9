source [file join [file dirname [info script]] model_params.tcl]

set directory [model::environment SIGNOFF_DIR]
set vdig [model::environment SIGNOFF_VDIG]
set settled 120e-9
set codes {}
for {set code 0} {$code < 16} {incr code} {
    lappend codes $code
}

# a deck of the compiled model at this corner
proc model_deck {title card body} {
    return "$title\n.include [model::environment SIGNOFF_HEADER]\n$card\n$body"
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
    global directory vdig settled codes

    # the transistor run takes longest, so it starts first and the parameter runs go one at a time beside it
    # the core bench's run, 200 ns measured from 120 ns as in the core bench, where the
    # frequency at code 8 is within 0.05 MHz of its value at 600 ns at every corner
    set transistor [model::start $directory model_core [model::adapt tb/core.spice 200n]]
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
    foreach tune $model::table_tunes {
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
    set band_text [model::band_deck "gaurix model, band table" $card $codes]
    set results [model::simulate $directory [list model_band $band_text model_tran [transient_deck $card]]]
    set table [model::bands [lindex [dict get $results model_band] 0] $codes]
    set middle [lsearch -real $model::table_tunes 0.6]
    set bands {}
    dict for {code values} $table {
        set first [lindex $values 0]
        set last [lindex $values end]
        dict set bands $code [list $first $last]
        puts [format "note: code %2d at 0.2, 0.6 and 1.0 V: %.1f, %.1f, %.1f MHz" $code $first [lindex $values $middle] $last]
        puts "note: band $code from 0.2 to 1.0 V in 0.1 V steps: [join [lmap value $values {format %.2f $value}]] MHz"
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
