source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable jobs 2
    variable ac_frequency 900e6
    variable bit_tune 0.6
    # the c-v sweep reaches past 0.2 and 1.0 V by more than the gate swing
    variable sweep_tunes {}
    for {set step -4} {$step <= 28} {incr step} {
        lappend sweep_tunes [format %.2f [expr {$step * 0.05}]]
    }
    variable table_tunes {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
    variable drive_code 8
    variable drive_tune 0.6
    variable drive_amplitudes {0.35 0.45}
    variable drive_stop 120e-9
    variable drive_from 80e-9
    variable rail_step 0.025
    # polls of 2 s for the parameter cache's lock: the parameter runs take about 1.5 min alone
    # and up to 8 min on a crowded machine
    variable lock_polls 600
    variable card_keys {
        vdig l_coil r_coil c_fixed c_bit0 c_bit1 c_bit2 c_bit3 c_pair_ls
        c_var_0p2 c_var_0p3 c_var_0p4 c_var_0p5 c_var_0p6 c_var_0p7 c_var_0p8 c_var_0p9 c_var_1p0
        rail_3v3 rail_line rail_ref c_rail
    }
}

# measurement

# cosine and sine coefficients of the fundamental at frequency over [from, to],
# trapezoidal over the simulator's own time points
proc model::fundamental {time values frequency from to} {
    if {[llength $time] != [llength $values]} {
        error "time and values differ in length"
    }
    if {!($frequency > 0) || !($to > $from)} {
        error "no span or frequency for a fundamental"
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    set span 0.0
    set previous ""
    foreach t $time v $values {
        if {![string is double -strict $v] || ![string is double -strict $t]} {
            error "$t, $v is not a number pair"
        }
        if {$previous ne "" && $t > $from && $previous < $to} {
            set start [expr {max($previous, $from)}]
            set stop [expr {min($t, $to)}]
            if {$stop > $start} {
                set slope [expr {($v - $previous_value) / ($t - $previous)}]
                set first [expr {$previous_value + $slope * ($start - $previous)}]
                set last [expr {$previous_value + $slope * ($stop - $previous)}]
                set width [expr {$stop - $start}]
                set cosine [expr {$cosine + 0.5 * $width * ($first * cos($omega * $start) + $last * cos($omega * $stop))}]
                set sine [expr {$sine + 0.5 * $width * ($first * sin($omega * $start) + $last * sin($omega * $stop))}]
                set span [expr {$span + $width}]
            }
        }
        set previous $t
        set previous_value $v
    }
    if {$span < 0.999 * ($to - $from)} {
        error "the run covers [format %.3g $span] s of the [format %.3g [expr {$to - $from}]] s span"
    }
    return [list [expr {2.0 * $cosine / $span}] [expr {2.0 * $sine / $span}]]
}

# conductance and capacitance of current over voltage, both given as real and imaginary parts
proc model::admittance {current_real current_imaginary voltage_real voltage_imaginary omega} {
    foreach value [list $current_real $current_imaginary $voltage_real $voltage_imaginary $omega] {
        if {![string is double -strict $value]} {
            error "$value is not a number"
        }
    }
    set magnitude [expr {$voltage_real ** 2 + $voltage_imaginary ** 2}]
    if {$magnitude == 0.0 || $omega <= 0.0} {
        error "no voltage or frequency to divide by"
    }
    set real [expr {($current_real * $voltage_real + $current_imaginary * $voltage_imaginary) / $magnitude}]
    set imaginary [expr {($current_imaginary * $voltage_real - $current_real * $voltage_imaginary) / $magnitude}]
    return [list $real [expr {$imaginary / $omega}]]
}

# linear interpolation in a table of rising xs, never beyond its ends
proc model::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "a table needs two or more points of equal count"
    }
    if {$x < [lindex $xs 0] - 1e-12 || $x > [lindex $xs end] + 1e-12} {
        error "$x lies outside the table ([lindex $xs 0] to [lindex $xs end])"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1 + 1e-12 || $i == [llength $xs] - 1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            if {$x1 <= $x0} {
                error "table points do not rise at $x1"
            }
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# large-signal capacitance of a c-v table driven by center + amplitude*cos(t):
# (2/pi) times the integral over 0..pi of c(center + amplitude*cos t) sin^2 t
proc model::describing_average {voltages capacitances center amplitude {steps 400}} {
    if {$amplitude < 0} {
        error "negative amplitude $amplitude"
    }
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {($k + 0.5) * $pi / $steps}]
        set c [interpolate $voltages $capacitances [expr {$center + $amplitude * cos($t)}]]
        set sum [expr {$sum + $c * sin($t) ** 2}]
    }
    return [expr {2.0 / $pi * $sum * $pi / $steps}]
}

# least overlap of adjacent bands in percent of the narrower band, and the lower code of that pair;
# bands is a dict of code -> {f at the low tuning end, f at the high tuning end}
proc model::overlap {bands} {
    set codes [lsort -integer [dict keys $bands]]
    if {[llength $codes] < 2} {
        error "fewer than two bands"
    }
    set worst ""
    foreach code [lrange $codes 0 end-1] {
        set next [expr {$code + 1}]
        if {![dict exists $bands $next]} {
            error "band $next is missing"
        }
        foreach band [list $code $next] {
            set pair [dict get $bands $band]
            if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                    || ![string is double -strict [lindex $pair 1]]} {
                error "band $band is not two frequencies: $pair"
            }
            if {[lindex $pair 0] <= [lindex $pair 1]} {
                error "band $band does not fall with tuning: $pair"
            }
        }
        lassign [dict get $bands $code] high low
        lassign [dict get $bands $next] next_high next_low
        set width [expr {min($high - $low, $next_high - $next_low)}]
        set percent [expr {100.0 * ($next_high - $low) / $width}]
        if {$worst eq "" || $percent < $worst} {
            set worst $percent
            set where $code
        }
    }
    return [list $worst $where]
}

# amplitude at which g(a) = g_tank - k/a, through the two driven points, equals -g_coil
proc model::balance {a1 g1 a2 g2 g_coil} {
    foreach value [list $a1 $g1 $a2 $g2 $g_coil] {
        if {![string is double -strict $value]} {
            error "$value is not a number"
        }
    }
    if {!($a1 > 0) || !($a2 > $a1)} {
        error "driven amplitudes must be positive and rising ($a1, $a2)"
    }
    if {!($g2 > $g1)} {
        error "the core's conductance does not rise with the swing ($g1 to $g2 S)"
    }
    set k [expr {($g2 - $g1) / (1.0 / $a1 - 1.0 / $a2)}]
    set g_tank [expr {$g1 + $k / $a1}]
    if {$g_tank + $g_coil <= 0} {
        error "no swing limits the core (tank conductance $g_tank S)"
    }
    return [expr {$k / ($g_tank + $g_coil)}]
}

# frequency of the coil against a tank capacitance
proc model::frequency {inductance resistance capacitance} {
    set omega_sq [expr {1.0 / ($inductance * $capacitance) - ($resistance / $inductance) ** 2}]
    if {$omega_sq <= 0} {
        error "no resonance for $capacitance F"
    }
    return [expr {sqrt($omega_sq) / (2.0 * acos(-1))}]
}

# runs

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model runs take the header and netlist from signoff"
    }
    return $::env($name)
}

# what a deck simulates: its lines with comments and blank lines dropped and every include outside the kit
# replaced by that file's own content, so two decks that give the same text run the same circuit
proc model::content {text} {
    set kit [file normalize $::env(PDK_ROOT)]
    set result ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set path [file normalize [string trim $path {"'}]]
            if {[string first $kit/ $path] != 0} {
                set channel [open $path]
                set included [read $channel]
                close $channel
                append result "included file\n" [content $included] "end of included file\n"
                continue
            }
        }
        append result $line "\n"
    }
    return $result
}

# the model's parameters at a corner are a function of the decks below and of these scripts;
# a run that has the same key reads them from build/model_cache instead of simulating again
# (the model and cal benches both need them at each corner)
proc model::cache_key {decks} {
    package require sha256
    variable root
    set text ""
    foreach script {model_params.tcl measure.tcl rawfile.tcl netlist.tcl} {
        set channel [open [file join $root scripts $script]]
        append text [read $channel]
        close $channel
    }
    foreach {name deck} $decks {
        append text "deck $name\n" [content $deck]
    }
    return [sha2::sha256 -hex $text]
}

proc model::cache_file {key} {
    variable root
    return [file join $root build model_cache $key.tcl]
}

# title, signoff's header and netlist, then the project's own parts
proc model::deck_head {title parts} {
    variable root
    set text "$title\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    append text ".include [environment SIGNOFF_NETLIST]\n"
    foreach part $parts {
        append text ".include [file join $root $part]\n"
    }
    return $text
}

# a deck of tb/ with the header and netlist after its title, its includes made absolute and
# the end line that model::finish looks for; with stop, its one tran line runs to stop instead
proc model::adapt {path {stop ""}} {
    variable root
    set channel [open [file join $root $path]]
    set lines [split [read $channel] "\n"]
    close $channel
    set text "[lindex $lines 0]\n"
    append text ".include [environment SIGNOFF_HEADER]\n"
    append text ".include [environment SIGNOFF_NETLIST]\n"
    set transients 0
    set ends 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file join $root $file]"
        }
        if {[regexp -nocase {^(\s*tran\s+\S+\s+)(\S+)(.*)$} $line -> head old tail]} {
            incr transients
            if {$stop ne ""} {
                set line "$head$stop$tail"
            }
        }
        if {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            incr ends
            append text "echo \"model run done\"\n"
        }
        append text "$line\n"
    }
    if {$ends != 1} {
        error "$path has $ends .endc lines, not one"
    }
    if {$stop ne "" && $transients != 1} {
        error "$path has $transients tran lines, not one, so its stop time cannot be set"
    }
    return $text
}

# the kit's device libraries and the compiled model, loaded before each deck is read
proc model::write_init {folder} {
    variable root
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=12\n"
    set libraries [lsort [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]]
    if {[llength $libraries] == 0} {
        error "no OSDI libraries of the kit under PDK_ROOT"
    }
    set compiled [file join $root build model gaurix_vco.osdi]
    if {![file isfile $compiled]} {
        error "$compiled is missing (make model-build)"
    }
    foreach library [concat $libraries [list $compiled]] {
        append text "osdi $library\n"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    close $channel
}

# starts one deck in a folder of its own under directory; returns what finish needs
proc model::start {directory name text} {
    set folder [file join $directory $name]
    file delete -force $folder
    file mkdir $folder
    write_init $folder
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    set command "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
    return [list $name $folder [open |[list sh -c $command] r]]
}

# waits for a started deck; returns its log and cpu seconds, or an error if it failed
proc model::finish {run} {
    lassign $run name folder channel
    read $channel
    set status [catch {close $channel}]
    set log ""
    if {[file exists [file join $folder $name.log]]} {
        set file [open [file join $folder $name.log]]
        set log [read $file]
        close $file
    }
    set cpu 0.0
    if {[file exists [file join $folder cpu.txt]]} {
        set file [open [file join $folder cpu.txt]]
        set lines [split [string trim [read $file]] "\n"]
        close $file
        foreach word [regexp -inline -all {[0-9.]+m[0-9.]+s} [lindex $lines end]] {
            regexp {([0-9.]+)m([0-9.]+)s} $word -> minutes seconds
            set cpu [expr {$cpu + 60 * $minutes + $seconds}]
        }
    }
    if {$status || ![regexp -line {^model run done$} $log]
            || [regexp -line -nocase {^\s*error\M|timestep too small|simulation\(s\) aborted|iteration limit} $log]} {
        error "$name failed (see [file join $folder $name.log])"
    }
    return [list $log $cpu]
}

# runs decks (a list of name and text), jobs at a time; returns a dict of name -> {log, cpu seconds}
proc model::simulate {directory decks} {
    variable jobs
    set results {}
    set waiting $decks
    while {[llength $waiting]} {
        set running {}
        foreach {name text} [lrange $waiting 0 [expr {2 * $jobs - 1}]] {
            lappend running [start $directory $name $text]
        }
        set waiting [lrange $waiting [expr {2 * $jobs}] end]
        set failed {}
        foreach run $running {
            if {[catch {finish $run} result]} {
                lappend failed $result
            } else {
                dict set results [lindex $run 0] $result
            }
        }
        if {[llength $failed]} {
            error "model runs failed: [join $failed {, }]"
        }
    }
    return $results
}

# the words after tag on each line of a log that starts with tag
proc model::lines {log tag count} {
    set found {}
    foreach line [split $log "\n"] {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq $tag} {
            set values [lrange $words 1 end]
            if {[llength $values] != $count} {
                error "garbled $tag line: $line"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    error "garbled $tag line: $line"
                }
            }
            lappend found $values
        }
    }
    if {[llength $found] == 0} {
        error "no $tag line in the log"
    }
    return $found
}

# the compiled model's frequency at each code of codes over table_tunes, from one .dc;
# the log carries a band_point line a code: the code, then one frequency in MHz a tuning point
proc model::band_deck {title card codes} {
    variable table_tunes
    set first [lindex $table_tunes 0]
    set last [lindex $table_tunes end]
    set step [format %.4g [expr {[lindex $table_tunes 1] - $first}]]
    set text "$title\n.include [environment SIGNOFF_HEADER]\n$card\n"
    append text "vhigh high 0 {vdig}\nvlow low 0 0\nvsupply vdd 0 {vdd}\nvtune_source vtune 0 0.6\n"
    foreach code $codes {
        set lines {}
        foreach bit {3 2 1 0} {
            lappend lines [expr {($code >> $bit) & 1 ? "high" : "low"}]
        }
        append text "nvco$code vdd 0 vtune [join $lines] low clk$code f$code gaurix_model\n"
    }
    append text ".control\nset num_threads=1\n"
    append text "dc vtune_source $first $last $step\n"
    foreach code $codes {
        append text "let f = v(f$code) * 1000\n"
        set points {}
        for {set index 0} {$index < [llength $table_tunes]} {incr index} {
            # an indexed vector in an echo prints nothing, so each point is copied first
            append text "let point$index = f\[$index\]\n"
            lappend points "\$&point$index"
        }
        append text "echo \"band_point $code [join $points]\"\n"
    }
    append text "echo \"model run done\"\n.endc\n.end\n"
    return $text
}

# band_point lines of a band run as a dict of code -> frequencies over table_tunes;
# every code of codes must be there once
proc model::bands {log codes} {
    variable table_tunes
    set bands {}
    foreach values [lines $log band_point [expr {[llength $table_tunes] + 1}]] {
        set code [lindex $values 0]
        if {$code != int($code) || [dict exists $bands [expr {int($code)}]]} {
            error "garbled or repeated band_point line for code $code"
        }
        dict set bands [expr {int($code)}] [lrange $values 1 end]
    }
    foreach code $codes {
        if {![dict exists $bands $code]} {
            error "the band run gave no line for code $code"
        }
    }
    if {[dict size $bands] != [llength $codes]} {
        error "the band run gave [dict size $bands] codes, not [llength $codes]"
    }
    return $bands
}

proc model::code_lines {code} {
    set text ""
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "alter vcode$bit dc = [expr {($code >> $bit) & 1 ? $::env(SIGNOFF_VDIG) : 0}]\n"
    }
    return $text
}

# tank admittance at one frequency, one operating point a code and tuning
proc model::ac_deck {points} {
    variable ac_frequency
    variable drive_code
    variable drive_tune
    set text [deck_head "gaurix model, loaded tank admittance" {ip/gaurix.spice tb/mixer_load.spice tb/model_tank.spice}]
    append text {
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xbench tank_p tank_n vtune code0 code1 code2 code3 model_tank supply={vdd} digital={vdig}
iprobe tank_n tank_p dc 0 ac 1

.control
set num_threads=1
}
    foreach point $points {
        lassign $point code tune
        append text [code_lines $code]
        append text "alter vtune_source dc = $tune\n"
        append text "ac lin 1 $ac_frequency $ac_frequency\n"
        append text {let vd = v(tank_p) - v(tank_n)
let id = (i(v.xbench.vsense_p) - i(v.xbench.vsense_n)) / 2
let id_re = real(id)
let id_im = imag(id)
let vd_re = real(vd)
let vd_im = imag(vd)
}
        append text "echo \"ac_point $code $tune \$&id_re \$&id_im \$&vd_re \$&vd_im\"\n"
        append text "destroy all\n"
    }
    append text [code_lines $drive_code]
    append text "alter vtune_source dc = $drive_tune\nop\nlet rail = v(xbench.xmacro.vreg)\necho \"ac_rail \$&rail\"\n"
    append text "echo \"model run done\"\n.endc\n.end\n"
    return $text
}

# tank admittance from a set rail, for the capacitance's rail sensitivity
proc model::rail_deck {rails} {
    variable ac_frequency
    variable drive_code
    variable drive_tune
    set text [deck_head "gaurix model, tank against the rail" {tb/mixer_load.spice tb/model_rail.spice}]
    append text {
.param rail_level=1.2
vtune_source tune_source 0 0.6
rtune tune_source vtune 1k
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
xbench tank_p tank_n vtune code0 code1 code2 code3 model_rail_tank rail={rail_level} supply={vdd}
iprobe tank_n tank_p dc 0 ac 1

.control
set num_threads=1
}
    foreach rail $rails {
        append text "alterparam rail_level = $rail\nreset\n"
        append text [code_lines $drive_code]
        append text "alter vtune_source dc = $drive_tune\n"
        append text "ac lin 1 $ac_frequency $ac_frequency\n"
        append text {let vd = v(tank_p) - v(tank_n)
let id = (i(v.xbench.vsense_p) - i(v.xbench.vsense_n)) / 2
let id_re = real(id)
let id_im = imag(id)
let vd_re = real(vd)
let vd_im = imag(vd)
}
        append text "echo \"rail_point $rail \$&id_re \$&id_im \$&vd_re \$&vd_im\"\n"
        append text "destroy all\n"
    }
    append text "echo \"model run done\"\n.endc\n.end\n"
    return $text
}

proc model::coil_deck {} {
    variable ac_frequency
    set text [deck_head "gaurix model, coil alone" {}]
    append text "
xcoil p n 0 coil
iprobe n p dc 0 ac 1

.control
set num_threads=1
ac lin 1 $ac_frequency $ac_frequency
let z_re = real(v(p) - v(n))
let z_im = imag(v(p) - v(n))
echo \"coil_point \$&z_re \$&z_im\"
echo \"model run done\"
.endc
.end
"
    return $text
}

# the loaded tank from a set rail, driven by a differential sine of amplitude (single-ended peak)
proc model::driven_deck {amplitude frequency rail} {
    variable drive_code
    variable drive_tune
    variable drive_stop
    set text [deck_head "gaurix model, loaded tank driven at its swing" {tb/mixer_load.spice tb/model_rail.spice}]
    set vdig $::env(SIGNOFF_VDIG)
    append text "
vtune_source tune_source 0 $drive_tune
rtune tune_source vtune 1k
"
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vcode$bit code$bit 0 [expr {($drive_code >> $bit) & 1 ? $vdig : 0}]\n"
    }
    append text "xbench tank_p tank_n vtune code0 code1 code2 code3 model_rail_tank rail=$rail supply={vdd}
vdrive tank_p tank_n sin(0 [expr {2.0 * $amplitude}] $frequency 0 0 0)

* KLU as in the oscillator benches (ngspice runs no .noise with it)
.option method=trap klu

.control
set num_threads=1
save tank_p tank_n v.xbench.vsense_p#branch v.xbench.vsense_n#branch xbench.xcore.gp
tran 9p $drive_stop 0 9p
let vd = v(tank_p) - v(tank_n)
let id = (i(v.xbench.vsense_p) - i(v.xbench.vsense_n)) / 2
let gate = v(xbench.xcore.gp)
write driven.raw vd id gate
echo \"model run done\"
.endc
.end
"
    return $text
}

# fundamental admittance and gate swing of one driven run
proc model::driven_result {folder frequency} {
    variable drive_stop
    variable drive_from
    set plot [rawfile::read [file join $folder driven.raw]]
    set time [rawfile::vector $plot time]
    # a whole number of cycles that ends at the stop time
    set cycles [expr {floor(($drive_stop - $drive_from) * $frequency)}]
    set from [expr {$drive_stop - $cycles / $frequency}]
    lassign [fundamental $time [rawfile::vector $plot vd] $frequency $from $drive_stop] v_cos v_sin
    lassign [fundamental $time [rawfile::vector $plot id] $frequency $from $drive_stop] i_cos i_sin
    lassign [fundamental $time [rawfile::vector $plot gate] $frequency $from $drive_stop] g_cos g_sin
    # a cos(wt) + b sin(wt) is the phasor a - jb
    lassign [admittance $i_cos [expr {-$i_sin}] $v_cos [expr {-$v_sin}] [expr {2.0 * acos(-1) * $frequency}]] conductance capacitance
    set tank [expr {hypot($v_cos, $v_sin) / 2.0}]
    set gate [expr {hypot($g_cos, $g_sin)}]
    return [dict create conductance $conductance capacitance $capacitance tank $tank gate $gate]
}

# the small-signal points of the tank run: each bit alone at bit_tune, and code 0 over the sweep
proc model::tank_points {} {
    variable bit_tune
    variable sweep_tunes
    set points {}
    foreach code {0 1 2 4 8 15} {
        lappend points [list $code $bit_tune]
    }
    foreach tune $sweep_tunes {
        lappend points [list 0 $tune]
    }
    return $points
}

proc model::first_decks {} {
    return [list model_coil [coil_deck] model_line [adapt tb/line.spice] model_ac [ac_deck [tank_points]]]
}

# every parameter of the model at the corner of the environment, from build/model_cache when
# a run of the same decks wrote them; while another run that still lives holds the key's lock,
# this one waits for it, up to lock_polls polls 2 s apart, and then runs the decks itself
proc model::parameters {directory} {
    variable lock_polls
    set decks [first_decks]
    set key [cache_key $decks]
    set cached [cache_file $key]
    set lock $cached.lock
    file mkdir [file dirname $cached]
    set locked 0
    for {set poll 0} {!$locked} {incr poll} {
        if {[file isfile $cached]} {
            set channel [open $cached]
            set parameters [read $channel]
            close $channel
            # no runs here, so no CPU time; the note says where the figures came from
            dict set parameters info cpu_s 0.0
            dict set parameters info cached $key
            puts "note: model parameters read from build/model_cache/$key.tcl, written by an earlier run of the same decks"
            return $parameters
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            set locked 1
            break
        }
        set owner ""
        catch {
            set channel [open $lock]
            set owner [string trim [read $channel]]
            close $channel
        }
        if {![string is integer -strict $owner] || ![file isdirectory /proc/$owner]} {
            # left by a run that ended without removing it
            file delete -force $lock
        } elseif {$poll >= $lock_polls} {
            puts "note: the run holding build/model_cache/$key.tcl.lock still ran after $poll polls, so this one runs the decks too"
            break
        } else {
            after 2000
        }
    }
    catch {derive $directory $decks $cached} parameters options
    if {$locked} {
        file delete -force $lock
    }
    return -options $options $parameters
}

# the model's parameters from the block runs, the first of them given as decks, written to cached as well
proc model::derive {directory decks cached} {
    variable ac_frequency
    variable bit_tune
    variable sweep_tunes
    variable table_tunes
    variable drive_code
    variable drive_tune
    variable drive_amplitudes
    variable rail_step
    set omega [expr {2.0 * acos(-1) * $ac_frequency}]
    set vdd [environment SIGNOFF_VDD]
    set vdig [environment SIGNOFF_VDIG]
    file mkdir $directory

    # small-signal runs
    set results [simulate $directory $decks]
    set cpu 0.0
    dict for {name result} $results {
        set cpu [expr {$cpu + [lindex $result 1]}]
    }

    # coil
    lassign [lindex [lines [lindex [dict get $results model_coil] 0] coil_point 2] 0] z_real z_imaginary
    set l_coil [expr {$z_imaginary / $omega}]
    set r_coil $z_real

    # rail against the supply, full load
    set figures [measure::figures [lindex [dict get $results model_line] 0]]
    foreach key {vrail_3v0_v vrail_3v6_v rail_line_mv_v} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "the line run printed no $key"
        }
    }
    set rail_low [dict get $figures vrail_3v0_v]
    set rail_high [dict get $figures vrail_3v6_v]
    set rail_3v3 [expr {($rail_low + $rail_high) / 2.0}]
    # the printed line figure keeps more digits than the difference of the two rails
    set rail_line [expr {[dict get $figures rail_line_mv_v] * 1e-3}]
    set rail_ref [expr {$rail_3v3 + $rail_line * ($vdd - 3.3)}]

    # loaded tank
    set log [lindex [dict get $results model_ac] 0]
    set tank {}
    foreach values [lines $log ac_point 6] {
        lassign $values code tune i_re i_im v_re v_im
        lassign [admittance $i_re $i_im $v_re $v_im $omega] conductance capacitance
        dict set tank [expr {int($code)}] [format %.2f $tune] $capacitance
    }
    if {[dict size $tank] != 6} {
        error "the tank run gave [dict size $tank] codes, not 6"
    }
    set tune_key [format %.2f $bit_tune]
    set base [dict get $tank 0 $tune_key]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set parameters c_bit$bit [expr {[dict get $tank [expr {1 << $bit}] $tune_key] - $base}]
    }
    set sweep {}
    foreach tune $sweep_tunes {
        if {![dict exists $tank 0 $tune]} {
            error "the tank run has no point at $tune V"
        }
        lappend sweep [dict get $tank 0 $tune]
    }
    set c_fixed [dict get $tank 0 0.20]
    set ac_rail [lindex [lines $log ac_rail 1] 0 0]

    # rail sensitivity of the tank and driven runs at two swings, both from the rail of the macro
    set rails [list [expr {$ac_rail - $rail_step}] [expr {$ac_rail + $rail_step}]]
    set drive_frequency [frequency $l_coil $r_coil [dict get $tank $drive_code [format %.2f $drive_tune]]]
    set decks [list model_rail [rail_deck $rails]]
    foreach amplitude $drive_amplitudes {
        lappend decks model_drive_$amplitude [driven_deck $amplitude $drive_frequency $ac_rail]
    }
    set results [simulate $directory $decks]
    dict for {name result} $results {
        set cpu [expr {$cpu + [lindex $result 1]}]
    }

    set rail_points [lines [lindex [dict get $results model_rail] 0] rail_point 5]
    if {[llength $rail_points] != 2} {
        error "the rail run gave [llength $rail_points] points, not 2"
    }
    set rail_c {}
    foreach values $rail_points {
        lassign $values rail i_re i_im v_re v_im
        lappend rail_c [lindex [admittance $i_re $i_im $v_re $v_im $omega] 1]
    }
    set c_rail [expr {([lindex $rail_c 1] - [lindex $rail_c 0]) / (2.0 * $rail_step)}]
    # small-signal tank of the driven circuit, at the rail that it is driven from
    set c_small [expr {([lindex $rail_c 0] + [lindex $rail_c 1]) / 2.0}]

    set driven {}
    foreach amplitude $drive_amplitudes {
        lappend driven [driven_result [file join $directory model_drive_$amplitude] $drive_frequency]
    }

    # swing where the core's negative conductance meets the coil's loss; the switched pair's
    # fundamental current saturates, so its conductance falls as 1/A beside the fixed tank loss
    set omega_drive [expr {2.0 * acos(-1) * $drive_frequency}]
    set g_coil [expr {$r_coil / ($r_coil ** 2 + ($omega_drive * $l_coil) ** 2)}]
    lassign $driven first second
    set amplitude [balance [dict get $first tank] [dict get $first conductance] \
        [dict get $second tank] [dict get $second conductance] $g_coil]
    set a1 [dict get $first tank]
    set a2 [dict get $second tank]
    set share [expr {($amplitude - $a1) / ($a2 - $a1)}]
    set c_large [expr {[dict get $first capacitance] + $share * ([dict get $second capacitance] - [dict get $first capacitance])}]
    set ratio [expr {[dict get $first gate] / $a1 + $share * ([dict get $second gate] / $a2 - [dict get $first gate] / $a1)}]
    set gate_amplitude [expr {$ratio * $amplitude}]

    # varactor part, averaged over the gate swing, and the pair's share of the driven difference
    foreach tune $table_tunes {
        set key c_var_[string map {. p} [format %.1f $tune]]
        dict set parameters $key [expr {[describing_average $sweep_tunes $sweep $tune $gate_amplitude] - $c_fixed}]
    }
    set drive_small [interpolate $sweep_tunes $sweep $drive_tune]
    set drive_averaged [describing_average $sweep_tunes $sweep $drive_tune $gate_amplitude]
    set c_pair_ls [expr {$c_large - $c_small - ($drive_averaged - $drive_small)}]

    dict set parameters vdig $vdig
    dict set parameters l_coil $l_coil
    dict set parameters r_coil $r_coil
    dict set parameters c_fixed $c_fixed
    dict set parameters c_pair_ls $c_pair_ls
    dict set parameters rail_3v3 $rail_3v3
    dict set parameters rail_line $rail_line
    dict set parameters rail_ref $rail_ref
    dict set parameters c_rail $c_rail

    # what the runs gave beside the card
    dict set parameters info [dict create \
        cpu_s $cpu ac_rail $ac_rail c_code15 [dict get $tank 15 $tune_key] c_code0 $base \
        drive_frequency $drive_frequency c_small $c_small c_large $c_large g_coil $g_coil \
        amplitude $amplitude gate_amplitude $gate_amplitude driven $driven]

    # written whole under a temporary name, then renamed, so a reader never sees half a file
    set temporary $cached.[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $parameters
    close $channel
    file rename -force $temporary $cached
    return $parameters
}

proc model::card {parameters name} {
    variable card_keys
    set text ".model $name gaurix_vco"
    foreach key $card_keys {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "the parameters lack $key"
        }
        append text " $key=[format %.9g [dict get $parameters $key]]"
    }
    return $text
}
