drc off
snap internal
load div2 -silent
box values 0 0 0 0

source layout/shapes.tcl

# sizes from ip/div2.spice: finger width, fingers and length in um
set pair_width 3.0
set data_fingers 4
set cross_fingers 16
# each clock device is drawn as two halves, one either side of its latch axis
set clock_width 5.0
set clock_fingers 4
set pair_length 0.26
set tail_width 4.0
set tail_fingers 14
set tail_length 0.5
set ref_width 4.0
set load_width 2.0
set load_length 5.2
set input_side 18.0
set bias_side 20.0
set bias_width 1.0
set bias_top_length 3.0
set bias_bottom_length 13.0
set input_bias_width 0.5
set input_bias_length 12.0

# coordinates in um, symmetry axis at x = 0, pair row at y = 0

proc device_span {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# end of a strap on contact strips that cover part of the finger width
proc strap_end {width cover} {
    return [expr {$cover / 200.0 * $width - 0.1}]
}

# gate bar up to metal4 without a metal2 pad, since the bar is only 0.2 high between the gate contacts
proc gate_tap {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y
}

# metal5 lines from y0 in steps, a vss shield below, between and above the nets
proc bus {nets y0 step reach shield_reach} {
    global track_y
    set y $y0
    set lines [list shield]
    foreach net $nets {
        lappend lines $net shield
    }
    foreach line $lines {
        if {$line eq "shield"} {
            rect m5 -$shield_reach [expr {$y - 0.15}] $shield_reach [expr {$y + 0.15}]
            foreach x [list -$shield_reach $shield_reach] {
                stack 1 5 $x $y
            }
            lappend track_y(shield) $y
        } else {
            rect m5 -$reach [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
            set track_y($line) $y
        }
        set y [expr {$y + $step}]
    }
    set last [expr {$y - $step}]
    return [list [expr {min($y0, $last) - 0.15}] [expr {max($y0, $last) + 0.15}]]
}

# metal4 column over the whole height of a bus, joined to the track of its net
proc column {x y_start edges net} {
    global track_y
    lassign $edges bottom top
    rect m4 [expr {$x - 0.15}] [expr {min($y_start, $bottom)}] [expr {$x + 0.15}] [expr {max($y_start, $top)}]
    foreach y $track_y($net) {
        if {$y > $bottom && $y < $top} {
            cut via4 $x $y
        }
    }
}

# metal2 strips over half the finger width take about 6.5 fF off each output
set short_cover 50
set nmos [list guard 0 conn_gates 1 viasrc $short_cover viadrn $short_cover]
# full-length strips on a 0.5 um device come too close to its gate bars
set long_cover 70
set long [list guard 0 conn_gates 1 viasrc $long_cover viadrn $long_cover]
set resistor {bar 0 guard 0}
# drains on the inner strips, as the schematic's junction areas assume, which keeps
# the larger outer junctions off the latch outputs
set drain_strips 1
set source_strips 0

# floor plan of one latch, distances u from its own axis
set data_span [device_span $data_fingers $pair_length]
set cross_span [device_span $cross_fingers $pair_length]
set clock_span [device_span $clock_fingers $pair_length]
set tail_span [device_span $tail_fingers $tail_length]
set inner_edge 0.5
set u_cross [expr {$inner_edge + max($cross_span, $clock_span) / 2.0}]
set u_data [expr {$u_cross + max(($cross_span + $data_span) / 2.0, $clock_span) + 1.0}]
set u_gap [expr {($u_cross + $u_data) / 2.0}]
set u_cross_gate [expr {$u_cross - $cross_span / 2.0 + 0.7}]
set u_drain [expr {$u_cross + $cross_span / 2.0 - 1.0}]
set u_ground [expr {$tail_span / 2.0 + 0.75}]
set half_width [expr {max($u_data + max($data_span, $clock_span) / 2.0, $u_ground + 0.3)}]
# the reference diode sits on the axis between the tails
set axis [expr {max($half_width + 0.6, $tail_span / 2.0 + 2.5)}]

proc at {sign half u} {
    global axis
    return [expr {$sign * ($axis + $half * $u)}]
}

# rows
set pair_bar [expr {$pair_width / 2.0 + 0.22}]
set clock_y [expr {-$pair_bar - 0.145 - 1.2 - $clock_width / 2.0 - 0.365}]
set clock_bar [expr {$clock_y - $clock_width / 2.0 - 0.22}]
set track_line [expr {-$pair_bar - 0.3}]
set hold_line [expr {$track_line - 0.7}]
set out_nets {master_p master_n out_p out_n}
set clock_nets {clk_p clk_n}
# a 0.7 um pitch would add about 5.5 fF of shield capacitance to each output
set step 1.0
set out_bus_y [expr {$pair_bar + 1.0}]
set clock_bus_y [expr {$clock_bar - 0.95}]
set clock_bus_bottom [expr {$clock_bus_y - 2 * [llength $clock_nets] * $step - 0.15}]
set tail_y [expr {$clock_bus_bottom - 0.3 - $tail_width / 2.0 - 0.365}]
set tail_bar [expr {$tail_y - $tail_width / 2.0 - 0.22}]
set tie_y [expr {$tail_bar - 1.2}]

# sides
set reach_out [expr {$axis + $u_data + 0.3}]
set feed_x [expr {$axis + $half_width + 1.2}]
set reach_clock [expr {$feed_x + 0.3}]
set strap_x [expr {max($feed_x + 1.3, 2 * $axis + 0.8)}]
set input_bias_x [expr {$strap_x + 2.5}]
set bias_x [expr {$input_bias_x + 3.0}]
set input_half [expr {$input_side / 2.0 + 0.6}]
set bias_half [expr {$bias_side / 2.0 + 0.6}]
set input_x [expr {max($bias_half + 2.0 + $input_half, $feed_x - $input_half + 1.0)}]
set bias_line [expr {$tie_y - 1.3}]
set cap_top [expr {$tie_y - 2.6}]

# cell outline and guard ring
set east [expr {max($input_x + $input_half + 1.8, $bias_x + 2.5)}]
set west [expr {-$east}]
set load_low [expr {$out_bus_y + 2 * [llength $out_nets] * $step + 1.0}]
set load_high [expr {$load_low + $load_length + 0.48}]
set north [expr {$load_high + 1.8}]
set south [expr {$cap_top - 2 * $bias_half - 2.2}]
guard_ring $west $south $east $north

# buses, each track as long as the others and between two shields
set out_edges [bus $out_nets $out_bus_y $step $reach_out $strap_x]
set clock_edges [bus $clock_nets $clock_bus_y -$step $reach_clock $strap_x]
foreach sign {-1 1} {
    rect m1 [expr {$sign * $strap_x - 0.15}] $tie_y [expr {$sign * $strap_x + 0.15}] [expr {$north - 0.5}]
}

# master (m) and slave (s) latches, p half on the outer side
set latches {
    m -1 {q_p master_p q_n master_n d_p out_p d_n out_n track_clock clk_p hold_clock clk_n}
    s 1 {q_p out_p q_n out_n d_p master_n d_n master_p track_clock clk_n hold_clock clk_p}
}
set load_y [expr {($load_low + $load_high) / 2.0}]
foreach {name sign nets} $latches {
    # the pair that drives q_p carries the suffix _n in the schematic
    foreach {half h own other input pair} {p 1 q_p q_n d_p n n -1 q_n q_p d_n p} {
        set direction [expr {$sign * $h}]
        set x_cross [at $sign $h $u_cross]
        set x_data [at $sign $h $u_data]
        place mx${name}_$pair sg13_lv_nmos $x_cross 0 [concat $nmos w $pair_width l $pair_length nf $cross_fingers]
        place md${name}_$pair sg13_lv_nmos $x_data 0 [concat $nmos w $pair_width l $pair_length nf $data_fingers]
        place mc${name}_h_$half sg13_lv_nmos $x_cross $clock_y [concat $nmos w $clock_width l $pair_length nf $clock_fingers]
        place mc${name}_t_$half sg13_lv_nmos $x_data $clock_y [concat $nmos w $clock_width l $pair_length nf $clock_fingers]

        # drains of both pairs on one strap, sources apart
        set upper [strap_end $pair_width $short_cover]
        strap [concat [contacts $x_cross $cross_fingers $pair_length $drain_strips $direction] [contacts $x_data $data_fingers $pair_length $drain_strips $direction]] 0.15 $upper
        set cross_sources [contacts $x_cross $cross_fingers $pair_length $source_strips $direction]
        set data_sources [contacts $x_data $data_fingers $pair_length $source_strips $direction]
        strap $cross_sources -$upper -0.15 [expr {min($x_cross, [tcl::mathfunc::min {*}$cross_sources]) - 0.15}] [expr {max($x_cross, [tcl::mathfunc::max {*}$cross_sources]) + 0.15}]
        strap $data_sources -$upper -0.15 [expr {min($x_data, [tcl::mathfunc::min {*}$data_sources]) - 0.15}] [expr {max($x_data, [tcl::mathfunc::max {*}$data_sources]) + 0.15}]

        # drain, cross gate and data gate up through the output bus
        set x_drain [at $sign $h $u_drain]
        cut via3 $x_drain [expr {($upper + 0.15) / 2.0}]
        column $x_drain [expr {($upper + 0.15) / 2.0}] $out_edges [dict get $nets $own]
        rect m4 [expr {$x_drain - 0.15}] [lindex $out_edges 1] [expr {$x_drain + 0.15}] $load_low
        set x_gate [at $sign $h $u_cross_gate]
        gate_tap $x_gate $pair_bar
        column $x_gate $pair_bar $out_edges [dict get $nets $other]
        gate_tap $x_data $pair_bar
        column $x_data $pair_bar $out_edges [dict get $nets $input]

        # load from vreg
        place rl${name}_${half} rppd $x_drain $load_y [concat $resistor w $load_width l $load_length]
        stack 2 4 $x_drain $load_low 0.6 0.2
        cut via2 $x_drain $load_high 0.6 0.2

        # track and hold nodes down to the clock pair
        set clock_upper [expr {$clock_y + [strap_end $clock_width $short_cover]}]
        strap [contacts $x_data $clock_fingers $pair_length $drain_strips $direction] [expr {$clock_y + 0.15}] $clock_upper
        strap [contacts $x_cross $clock_fingers $pair_length $drain_strips $direction] [expr {$clock_y + 0.15}] $clock_upper
        foreach x [list $x_data $x_cross] line [list $track_line $hold_line] {
            rect m3 [expr {$x - 0.15}] $clock_upper [expr {$x + 0.15}] [expr {-$upper}]
            cut via3 $x $line
        }

        # clock gates down through the clock bus
        gate_tap $x_data $clock_bar
        column $x_data $clock_bar $clock_edges [dict get $nets track_clock]
        gate_tap $x_cross $clock_bar
        column $x_cross $clock_bar $clock_edges [dict get $nets hold_clock]
    }

    # both halves of the track and hold nodes, then the tail node
    rect m4 [at $sign -1 $u_data] [expr {$track_line - 0.15}] [at $sign 1 $u_data] [expr {$track_line + 0.15}]
    rect m4 [at $sign -1 $u_cross] [expr {$hold_line - 0.15}] [at $sign 1 $u_cross] [expr {$hold_line + 0.15}]
    set clock_lower [expr {$clock_y - [strap_end $clock_width $short_cover]}]
    set sources {}
    foreach h {-1 1} {
        foreach u [list $u_cross $u_data] {
            lappend sources {*}[contacts [at $sign $h $u] $clock_fingers $pair_length $source_strips [expr {$sign * $h}]]
        }
    }
    strap $sources $clock_lower [expr {$clock_y - 0.15}]

    # tail below the clock bus, gate to ibp and sources to the tie row
    set x_tail [at $sign 1 0]
    place mt$name sg13_lv_nmos $x_tail $tail_y [concat $long w $tail_width l $tail_length nf $tail_fingers]
    set tail_upper [expr {$tail_y + [strap_end $tail_width $long_cover]}]
    set tail_lower [expr {$tail_y - [strap_end $tail_width $long_cover]}]
    set drains [contacts $x_tail $tail_fingers $tail_length $drain_strips $sign]
    set ends [lsort -real [concat $drains [at $sign -1 $u_gap] [at $sign 1 $u_gap]]]
    strap $drains [expr {$tail_y + 0.15}] $tail_upper [expr {[lindex $ends 0] - 0.15}] [expr {[lindex $ends end] + 0.15}]
    foreach h {-1 1} {
        set x [at $sign $h $u_gap]
        rect m3 [expr {$x - 0.15}] $tail_upper [expr {$x + 0.15}] $clock_lower
    }
    set x_ground [at $sign 1 $u_ground]
    set sources [contacts $x_tail $tail_fingers $tail_length $source_strips $sign]
    set ends [lsort -real [concat $sources $x_ground]]
    strap $sources $tail_lower [expr {$tail_y - 0.15}] [expr {[lindex $ends 0] - 0.15}] [expr {[lindex $ends end] + 0.15}]
    rect m3 [expr {$x_ground - 0.15}] $tie_y [expr {$x_ground + 0.15}] $tail_lower
    stack 1 3 $x_ground $tie_y 0.6 0.2
}

# vss columns down into the pair row, as far beyond the outer halves as the axis is from the inner ones
set upper [strap_end $pair_width $short_cover]
foreach x [list [expr {-2 * $axis}] 0 [expr {2 * $axis}]] {
    column $x -$upper $out_edges shield
    rect m3 [expr {$x - 0.15}] -$upper [expr {$x + 0.15}] $upper
    cut via3 $x 0 0.2 [expr {2 * $upper - 0.1}]
}

# reference diode on the axis, gate bar joined to both tail gates
set gate_reach [expr {$axis + $tail_span / 2.0 - 0.15}]
foreach sign {-1 1} {
    set x_tail [at $sign 1 0]
    gate_cuts [expr {$x_tail - $tail_span / 2.0 + 0.15}] [expr {$x_tail + $tail_span / 2.0 - 0.15}] $tail_bar
}
rect m3 -$gate_reach [expr {$tail_bar - 0.145}] $gate_reach [expr {$tail_bar + 0.145}]
place mref sg13_lv_nmos 0 $tail_y [concat $long w $ref_width l $tail_length nf 1]
set ref_drain [contacts 0 1 $tail_length 0]
set ref_source [contacts 0 1 $tail_length 1]
set ref_bar [expr {$tail_y - $ref_width / 2.0 - 0.22}]
cut via2 $ref_drain $tail_y 0.2 [expr {2 * [strap_end $ref_width $long_cover] - 0.2}]
rect m3 [expr {$ref_drain - 0.15}] [expr {min($tail_bar, $ref_bar) - 0.145}] [expr {$ref_drain + 0.15}] [expr {$tail_y + [strap_end $ref_width $long_cover] - 0.1}]
rect via2 -0.1 [expr {$ref_bar - 0.1}] 0.1 [expr {$ref_bar + 0.1}]
rect m3 $ref_drain [expr {$ref_bar - 0.145}] 0.145 [expr {$ref_bar + 0.145}]
# source out past the gate pad to the tie row
set x [expr {$ref_source + 0.76}]
rect m1 $ref_source [expr {$tail_y - 0.13}] [expr {$x + 0.13}] [expr {$tail_y + 0.13}]
rect m1 [expr {$x - 0.13}] $tie_y [expr {$x + 0.13}] [expr {$tail_y + 0.13}]

tie [expr {-$strap_x - 0.3}] [expr {$strap_x + 0.3}] $tie_y

# clock input: coupling caps under the latches, bias resistors beside them
foreach {sign name net} {-1 p clk_p 1 n clk_n} {
    set x [expr {$sign * $input_x}]
    place cin_$name cap_cmim $x [expr {$cap_top - $input_half}] [list w $input_side l $input_side wmax 75 lmax 75]
    # bottom plate up to its feed column
    set x_feed [expr {$sign * $feed_x}]
    rect m5 [expr {$x_feed - 0.3}] [expr {$cap_top - 0.5}] [expr {$x_feed + 0.3}] [expr {$bias_line + 0.8}]
    column $x_feed [expr {$bias_line + 0.6}] $clock_edges $net
    cut via4 $x_feed [expr {$bias_line + 0.6}]
    # top plate for the port label
    rect m6 [expr {$x - $input_side / 2.0 + 0.2}] [expr {$cap_top - 2 * $input_half + 0.8}] \
        [expr {$x + $input_side / 2.0 - 0.2}] [expr {$cap_top - 0.8}]

    set x_bias [expr {$sign * $input_bias_x}]
    set y [expr {$bias_line + $input_bias_length / 2.0 + 0.24}]
    place rin_$name rhigh $x_bias $y [concat $resistor w $input_bias_width l $input_bias_length]
    set low [expr {$y - $input_bias_length / 2.0 - 0.24}]
    set high [expr {$y + $input_bias_length / 2.0 + 0.24}]
    head $x_bias $low
    cut via2 $x_bias $low
    head $x_bias $high
    cut via2 $x_bias $high
    # the feed is joined above the clock bus, clear of the shield stacks on the vss strap
    set join [expr {max($high, [lindex $clock_edges 1] + 0.6)}]
    rect m3 [expr {$x_bias - 0.15}] $high [expr {$x_bias + 0.15}] $join
    rect m3 $x_bias [expr {$join - 0.15}] $x_feed [expr {$join + 0.15}]
    cut via3 $x_feed $join
    rect m4 [expr {$x_feed - 0.15}] [lindex $clock_edges 1] [expr {$x_feed + 0.15}] [expr {$join + 0.15}]
}
rect m3 [expr {-$bias_x}] [expr {$bias_line - 0.15}] $bias_x [expr {$bias_line + 0.15}]

# clock bias divider: lower resistor west to the ring, upper one east from vreg
set y [expr {$bias_line + $bias_bottom_length / 2.0 + 0.24}]
place rb2 rhigh -$bias_x $y [concat $resistor w $bias_width l $bias_bottom_length]
cut via2 -$bias_x $bias_line 0.6 0.2
set ground [expr {$y + $bias_bottom_length / 2.0 + 0.24}]
rect m1 $west [expr {$ground - 0.145}] -$bias_x [expr {$ground + 0.145}]
set y [expr {$load_high - $bias_top_length / 2.0 - 0.24}]
place rb1 rhigh $bias_x $y [concat $resistor w $bias_width l $bias_top_length]
cut via2 $bias_x $load_high 0.6 0.2
set low [expr {$y - $bias_top_length / 2.0 - 0.24}]
stack 2 4 $bias_x $low 0.6 0.2
rect m4 [expr {$bias_x - 0.15}] $bias_line [expr {$bias_x + 0.15}] $low
cut via3 $bias_x $bias_line

# bias cap: top plate up to the bias line, bottom plate to the ring
set y [expr {$cap_top - $bias_half}]
place cb cap_cmim 0 $y [list w $bias_side l $bias_side wmax 75 lmax 75]
rect m6 -1.0 [expr {$cap_top - 2.0}] 1.0 [expr {$bias_line + 0.7}]
cut via5 0 [expr {$bias_line + 0.1}] 1.0 0.62
stack 3 5 0 [expr {$bias_line + 0.1}] 0.6 0.3
rect m5 -1.0 [expr {$south + 0.1}] 1.0 [expr {$y - $bias_half + 0.5}]
stack 1 5 0 [expr {$south + 0.6}] 1.0 0.4

# vreg line over the loads
rect m3 [expr {-$bias_x - 0.3}] [expr {$load_high - 0.2}] [expr {$bias_x + 0.3}] [expr {$load_high + 0.2}]

# ports
foreach net $out_nets {
    port_label $net m5 [expr {$reach_out - 0.3}] $track_y($net)
}
port_label in_p m6 -$input_x [expr {$cap_top - $input_half}]
port_label in_n m6 $input_x [expr {$cap_top - $input_half}]
port_label vreg m3 0 $load_high
port_label ibp m3 0 $tail_bar
port_label vss m1 0 [expr {$south + 0.6}]

write_gds div2
quit -noprompt
