drc off
snap internal
load vco_core -silent
box values 0 0 0 0

source layout/shapes.tcl

# coordinates in um, symmetry axis at x = 0, bank bottom at y = 0

proc well_tap {x0 x1 y} {
    rect nsd $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect nsc [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.25}]
}

set nmos {guard 0 conn_gates 1}
set long {guard 0 conn_gates 1 viasrc 70 viadrn 70}
set resistor {bar 0 guard 0}

# cell outline and guard ring
set west -77.0
set east 77.0
set north 209.0
set south -158.0
guard_ring $west $south $east $north

# tank buses on topmetal2 toward the coil
set bus_in 18.0
set bus_out 25.0
set ct_half 2.5

# bank: a row a bit, caps aligned on the switch zone, switch on the axis
set zone 14.0
set bits {
    0 15.66 4 115.79
    1 22.15 8 93.685
    2 31.32 16 63.75
    3 44.29 32 22.745
}
# metal5 control lines from the logic: sel and plate of each bit
array set sel_x {0 -5.835 1 -0.835 2 4.165 3 9.165}
array set plate_x {0 -7.5 1 -2.5 2 2.5 3 7.5}

foreach {bit side count yc} $bits {
    set half [expr {$side / 2.0 + 0.6}]
    set cx [expr {$zone + $half}]
    place cbp$bit cap_cmim -$cx $yc [list w $side l $side wmax 75 lmax 75]
    place cbn$bit cap_cmim $cx $yc [list w $side l $side wmax 75 lmax 75]
    place sw$bit sg13_lv_nmos 0 $yc [concat $nmos w 8 l 0.13 nf $count]
    place rbp$bit rhigh -11.0 $yc [concat $resistor w 0.5 l 14]
    place rbn$bit rhigh 11.0 $yc [concat $resistor w 0.5 l 14]
    place rsel$bit rhigh 0 [expr {$yc - 5.7}] [concat $resistor w 0.5 l 7] 90

    # drains to bp on the upper strap, sources to bn on the lower
    strap [contacts 0 $count 0.13 0] [expr {$yc + 0.7}] [expr {$yc + 1.5}] -13.6
    strap [contacts 0 $count 0.13 1] [expr {$yc - 1.5}] [expr {$yc - 0.7}] "" 13.6
    foreach sign {-1 1} {
        set x [expr {$sign * 13.1}]
        set y [expr {$yc - $sign * 1.1}]
        stack 3 5 $x $y 0.6 0.6
        rect m5 [expr {$sign * $zone}] [expr {$y - 0.6}] [expr {$sign * 12.5}] [expr {$y + 0.6}]
        # top head of each plate resistor to its strap
        set top [expr {$yc + 7.24}]
        head [expr {$sign * 11.0}] $top
        rect m2 [expr {$sign * 11.0 - 0.15}] $y [expr {$sign * 11.0 + 0.15}] $top
        cut via2 [expr {$sign * 11.0}] $y 0.19 0.4
        # bottom heads meet on the plate line
        head [expr {$sign * 11.0}] [expr {$yc - 7.24}]
        cut via2 [expr {$sign * 11.0}] [expr {$yc - 7.24}]
    }
    rect m3 -11.3 [expr {$yc - 7.45}] 11.3 [expr {$yc - 7.03}]
    stack 3 5 $plate_x($bit) [expr {$yc - 7.24}]

    # gate resistor: sel on the left head, gate bar on the right
    set ys [expr {$yc - 5.7}]
    head -3.74 $ys
    cut via2 -3.74 $ys
    rect m3 [expr {min($sel_x($bit), -3.74) - 0.15}] [expr {$ys - 0.15}] [expr {max($sel_x($bit), -3.74) + 0.15}] [expr {$ys + 0.15}]
    stack 3 5 $sel_x($bit) $ys
    set bar [expr {$yc - 4.22}]
    head 3.74 $ys
    rect m2 3.59 $ys 3.89 $bar
    rect m2 [expr {-$count * 0.255}] [expr {$bar - 0.145}] 3.89 [expr {$bar + 0.145}]

    # substrate tie above the switch, out to the ring
    tie [expr {-$count * 0.255 - 0.5}] [expr {$count * 0.255 + 0.5}] [expr {$yc + 5.4}]
    rect m1 $west [expr {$yc + 5.15}] $east [expr {$yc + 5.65}]

    # plate pull-downs beside the switch, plate on the inner contact
    set yg [expr {$yc - 3.2}]
    foreach sign {-1 1} name {pdp pdn} {
        set xc [expr {$sign * 9.6}]
        place $name$bit sg13_lv_nmos $xc $yg [concat $nmos w 1 l 0.13 nf 1]
        set inner [expr {$xc - $sign * 0.255}]
        set outer [expr {$xc + $sign * 0.255}]
        # plate: metal3 up or down to the switch strap
        cut via2 $inner $yg 0.2 0.4
        set strap_y [expr {$yc - $sign * 1.1}]
        rect m3 [expr {$inner - 0.1}] [expr {min($yg, $strap_y) - 0.2}] [expr {$inner + 0.1}] [expr {max($yg, $strap_y) + 0.4}]
        # gate: bottom pad down to the gate bar, bar widened to the device
        rect m2 [expr {$xc - 0.255}] [expr {$yc - 4.365}] [expr {$xc + 0.255}] [expr {$yg - 0.62}]
        if {$sign < 0} {
            rect m2 [expr {$xc - 0.255}] [expr {$yc - 4.365}] [expr {-$count * 0.255}] [expr {$yc - 4.075}]
        } else {
            rect m2 3.89 [expr {$yc - 4.365}] [expr {$xc + 0.255}] [expr {$yc - 4.075}]
        }
        # the unused top gate pad alone is below the metal2 area rule
        rect m2 [expr {$xc - 0.255}] [expr {$yg + 0.62}] [expr {$xc + 0.255}] [expr {$yg + 0.92}]
        # source: metal1 out past the device, up to the tie line
        set rail_x [expr {$sign * 10.35}]
        rect m1 [expr {min($outer, $rail_x) - 0.13}] [expr {$yg - 0.13}] [expr {max($outer, $rail_x) + 0.13}] [expr {$yg + 0.13}]
        rect m1 [expr {$rail_x - 0.13}] [expr {$yg - 0.13}] [expr {$rail_x + 0.13}] [expr {$yc + 5.4}]
    }
}

# control lines from the logic up to each bit
foreach {bit side count yc} $bits {
    rect m5 [expr {$sel_x($bit) - 0.3}] -43.4 [expr {$sel_x($bit) + 0.3}] [expr {$yc - 5.7 + 0.3}]
    rect m5 [expr {$plate_x($bit) - 0.3}] -98.54 [expr {$plate_x($bit) + 0.3}] [expr {$yc - 7.24 + 0.3}]
}

# bit caps: top plates to the tank buses
foreach {bit side count yc} $bits {
    set half [expr {$side / 2.0 - 0.2}]
    foreach sign {-1 1} {
        cut via6 [expr {$sign * ($bus_in + $bus_out) / 2.0}] $yc 5.0 [expr {min(2.0 * $half - 1.0, 8.0)}]
    }
}

# fixed caps on the axis, plates crossed so that each side sees both
set fix_low 145.315
set fix_high 186.505
set fix_side 36.40
place cfix2 cap_cmim 0 $fix_low [list w $fix_side l $fix_side wmax 75 lmax 75]
place cfix1 cap_cmim 0 $fix_high [list w $fix_side l $fix_side wmax 75 lmax 75]
foreach {sign y} [list 1 $fix_high -1 $fix_low] {
    # bottom plate out through a metal5 tab to the other side's bus
    set x [expr {$sign * 22.75}]
    rect m5 [expr {$sign * ($fix_side / 2.0 + 0.5)}] [expr {$y - 3.0}] [expr {$sign * 25.5}] [expr {$y + 3.0}]
    cut via5 $x $y 3.0 4.0
    cut via6 $x $y 2.6 4.0
}
foreach {sign y} [list -1 $fix_high 1 $fix_low] {
    # top plate out on topmetal1 to its own side's bus
    rect m6 [expr {$sign * 17.0}] [expr {$y - 6.0}] [expr {$sign * 28.5}] [expr {$y + 6.0}]
    cut via6 [expr {$sign * ($bus_in + $bus_out) / 2.0}] $y 5.0 10.0
}

# coupling caps and varactors beside the fixed caps
set couple_x 49.55
set couple_y 183.55
set var_rows {155.0 148.4 141.8}
foreach {sign name} {-1 p 1 n} {
    set x [expr {$sign * $couple_x}]
    place cc$name cap_cmim $x $couple_y {w 42.9 l 42.9 wmax 75 lmax 75}
    # topmetal1 from the coupling cap's top plate to the tank bus beside cfix1
    rect m6 [expr {$sign * 22.0}] [expr {$fix_high - 6.0}] [expr {$sign * 29.5}] [expr {$fix_high + 6.0}]

    set row 0
    foreach y $var_rows {
        place var$name$row sg13_lv_nmos $x $y [concat $long w 5 l 0.5 nf 40]
        # all strips on vsd
        strap [concat [contacts $x 40 0.5 0] [contacts $x 40 0.5 1]] [expr {$y - 0.6}] [expr {$y + 0.6}]
        incr row
    }
    # gate bars on metal3, tied on the outer side
    set xg0 [expr {$x - 17.6}]
    set xg1 [expr {$x + 17.6}]
    foreach y $var_rows {
        gate_cuts $xg0 $xg1 [expr {$y + 2.72}]
        gate_cuts $xg0 $xg1 [expr {$y - 2.72}]
    }
    foreach {upper lower} [list [lindex $var_rows 0] [lindex $var_rows 1] [lindex $var_rows 1] [lindex $var_rows 2]] {
        rect m3 $xg0 [expr {$lower + 2.6}] $xg1 [expr {$upper - 2.6}]
    }
    set outer [expr {$sign * 69.0}]
    rect m3 [expr {$outer - 0.5}] [expr {[lindex $var_rows end] - 2.87}] [expr {$outer + 0.5}] 158.5
    foreach y $var_rows {
        foreach dy {2.72 -2.72} {
            rect m3 $outer [expr {$y + $dy - 0.145}] [expr {$sign * 67.0}] [expr {$y + $dy + 0.145}]
        }
    }
    # coupling cap bottom plate down to the gate line
    rect m5 [expr {$outer - 1.5}] 157.6 [expr {$outer + 1.5}] 162.0
    stack 3 5 $outer 158.2 0.6 0.6

    # vsd collected on metal4, then down
    set vsd_x [expr {$sign * 62.0}]
    foreach y $var_rows {
        cut via3 $vsd_x $y 0.6 0.6
    }
    rect m4 [expr {$vsd_x - 0.3}] -2.0 [expr {$vsd_x + 0.3}] [lindex $var_rows 0]
    stack 4 5 $vsd_x -2.0 0.6 0.6
    rect m5 [expr {$vsd_x - 0.3}] -104.0 [expr {$vsd_x + 0.3}] -2.0

    # ties above and below, out to the ring
    foreach y {159.0 137.8} {
        tie [expr {$x - 18.5}] [expr {$x + 18.5}] $y
        rect m1 $west [expr {$y - 0.25}] $east [expr {$y + 0.25}]
    }

    # vtune resistor under the varactor, gate end toward the axis
    place rg$name rhigh $x 134.5 [concat $resistor w 1 l 1] 90
    set gate_end [expr {$x - $sign * 0.74}]
    set tune_end [expr {$x + $sign * 0.74}]
    head $gate_end 134.5
    cut via2 $gate_end 134.5 0.6 0.4
    rect m3 [expr {$gate_end - 0.3}] 134.3 [expr {$gate_end + 0.3}] [expr {[lindex $var_rows end] - 2.6}]
    head $tune_end 134.5
    stack 2 4 $tune_end 134.5 0.6 0.4
    rect m4 [expr {$tune_end - 0.3}] -2.0 [expr {$tune_end + 0.3}] 134.5
    stack 4 5 $tune_end -2.0 0.6 0.6
    rect m5 [expr {$tune_end - 0.3}] -100.0 [expr {$tune_end + 0.3}] -2.0
    stack 4 5 $tune_end -100.0 0.6 0.6
    rect m4 [expr {$tune_end - 0.3}] -155.5 [expr {$tune_end + 0.3}] -100.0
}
# both vtune lines meet along the south edge
rect m4 -64.59 -155.5 64.59 -154.9

# cross-coupled pair: A B B A with shorted dummies at the ends
# A is xm1 (drain p, gate n), B is xm2 (drain n, gate p)
set yp -9.0
foreach {name x} {m1w -14.25 m2w -4.75 m2e 4.75 m1e 14.25} {
    place $name sg13_lv_nmos $x $yp [concat $nmos w 6 l 0.13 nf 16]
    set drains [contacts $x 16 0.13 0]
    strap [contacts $x 16 0.13 1] [expr {$yp - 0.5}] [expr {$yp + 0.5}]
    cut via3 $x $yp 6.0 0.4
    if {[string match m1* $name]} {
        strap $drains [expr {$yp + 1.0}] [expr {$yp + 2.0}]
        cut via3 $x [expr {$yp + 1.5}] 6.0 0.6
        gate_cuts [expr {$x - 4.08}] [expr {$x + 4.08}] [expr {$yp - 3.22}]
        rect m3 [expr {$x - 4.08}] [expr {$yp - 3.365}] [expr {$x + 4.08}] [expr {$yp - 1.0}]
        cut via3 $x [expr {$yp - 1.5}] 6.0 0.6
    } else {
        strap $drains [expr {$yp - 2.0}] [expr {$yp - 1.0}]
        cut via3 $x [expr {$yp - 1.5}] 6.0 0.6
        gate_cuts [expr {$x - 4.08}] [expr {$x + 4.08}] [expr {$yp + 3.22}]
        rect m3 [expr {$x - 4.08}] [expr {$yp + 1.0}] [expr {$x + 4.08}] [expr {$yp + 3.365}]
        cut via3 $x [expr {$yp + 1.5}] 6.0 0.6
    }
}
foreach {name x} {dummy_w -20.2 dummy_e 20.2} {
    place $name sg13_lv_nmos $x $yp [concat $nmos w 6 l 0.13 nf 2]
    strap [contacts $x 2 0.13 0] [expr {$yp - 2.0}] [expr {$yp + 2.0}]
    strap [contacts $x 2 0.13 1] [expr {$yp - 2.0}] [expr {$yp + 2.0}]
    gate_cuts [expr {$x - 0.51}] [expr {$x + 0.51}] [expr {$yp + 3.22}]
    gate_cuts [expr {$x - 0.51}] [expr {$x + 0.51}] [expr {$yp - 3.22}]
    rect m3 [expr {$x - 0.655}] [expr {$yp - 4.9}] [expr {$x + 0.655}] [expr {$yp + 4.9}]
    cut via3 $x $yp 0.6 0.4
    foreach dy {4.6 -4.6} {
        cut via1 $x [expr {$yp + $dy}] 0.6 0.3
        cut via2 $x [expr {$yp + $dy}] 0.6 0.3
    }
}
# metal4 lines across the row, then up to the topmetal2 buses
rect m4 -25.0 [expr {$yp + 1.0}] 18.5 [expr {$yp + 2.0}]
rect m4 -18.5 [expr {$yp - 2.0}] 25.0 [expr {$yp - 1.0}]
rect m4 -20.9 [expr {$yp - 0.5}] 20.9 [expr {$yp + 0.5}]
stack 4 7 -23.3 [expr {$yp + 2.7}] 2.4 2.4
stack 4 7 23.3 [expr {$yp - 2.7}] 2.4 2.4
foreach dy {4.6 -4.6} {
    tie -21.5 21.5 [expr {$yp + $dy}]
    rect m1 $west [expr {$yp + $dy - 0.25}] $east [expr {$yp + $dy + 0.25}]
}
rect m7 [expr {-$bus_out}] [expr {$yp + 1.5}] [expr {-$bus_in}] $north
rect m7 $bus_in [expr {$yp - 3.9}] $bus_out $north

# tail row: every pmos on pb except the reference, in one well with the hv row below
set yt -27.0
set yh -44.0
set yn -56.0
set tail {
    tail0 0 34 8 ct
    tail4 -21.66 10 8 leg3
    tail3 -30.12 4 10 leg2
    tail2 -35.06 2 10 leg1
    tail1 -38.68 1 10 leg0
    level -42.0 1 4 vsw
    ref 18.14 2 4 ibn
    folbias 21.76 1 1 fb
    vref 24.94 1 4 vr6
}
array set drain_x {}
foreach {name x count width drain} $tail {
    place x$name sg13_lv_pmos $x $yt [concat $long w $width l 0.5 nf $count]
    set bar [expr {$yt + $width / 2.0 + 0.22}]
    if {$count > 1} {
        strap [contacts $x $count 0.5 1] [expr {$yt + 0.6}] [expr {$yt + 1.2}]
        strap [contacts $x $count 0.5 0] [expr {$yt - 1.2}] [expr {$yt - 0.6}]
        foreach s [contacts $x $count 0.5 1] {
            cut via3 $s [expr {$yt + 0.9}] 0.2 0.3
        }
        set drain_x($name) $x
        set half [expr {$count * 0.44}]
    } elseif {$width > 1} {
        strap [expr {$x + 0.44}] [expr {$yt + 0.6}] [expr {$yt + 1.2}]
        cut via3 [expr {$x + 0.44}] [expr {$yt + 0.9}] 0.2 0.3
        strap [expr {$x - 0.44}] [expr {$yt - 1.2}] [expr {$yt - 0.6}]
        set drain_x($name) [expr {$x - 0.44}]
        set half 0.44
    } else {
        # one micron wide: source goes round the gate pad to the vreg line
        strap [expr {$x + 0.44}] [expr {$yt - 0.2}] [expr {$yt + 0.2}] "" [expr {$x + 1.35}]
        rect m3 [expr {$x + 1.05}] [expr {$yt - 0.2}] [expr {$x + 1.35}] [expr {$yt + 1.2}]
        cut via3 [expr {$x + 1.2}] [expr {$yt + 0.9}] 0.2 0.3
        strap [expr {$x - 0.44}] [expr {$yt - 0.2}] [expr {$yt + 0.2}]
        # its strips alone are below the metal2 area rule
        foreach strip [list [expr {$x - 0.44}] [expr {$x + 0.44}]] {
            rect m2 [expr {$strip - 0.15}] [expr {$yt - 0.345}] [expr {$strip + 0.15}] [expr {$yt + 0.345}]
        }
        rect m3 [expr {$x - 0.585}] [expr {$yt - 1.2}] [expr {$x - 0.295}] [expr {$yt + 0.2}]
        set drain_x($name) [expr {$x - 0.44}]
        set half 0.0
    }
    if {$name eq "ref"} {
        # diode: drain strap and bottom gate bar on one plate
        gate_cuts [expr {$x - $half}] [expr {$x + $half}] [expr {$yt - $width / 2.0 - 0.22}]
        rect m3 [expr {$x - $half}] [expr {$yt - 2.365}] [expr {$x + $half}] [expr {$yt - 0.6}]
    } elseif {$count > 1} {
        gate_cuts [expr {$x - $half}] [expr {$x + $half}] $bar
        rect m3 [expr {$x - $half}] [expr {$bar - 0.145}] [expr {$x + $half}] [expr {$yt + 6.6}]
    } else {
        cut via2 $x $bar
        rect m3 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$yt + 6.6}]
    }
}
# pb line over the row, out to the bias resistor in the east channel
rect m3 -43.0 [expr {$yt + 6.0}] 71.8 [expr {$yt + 6.6}]
# vreg line over the row, fed from the south on the east side
rect m4 -44.8 [expr {$yt + 0.45}] 69.3 [expr {$yt + 1.35}]
rect nwell -45.5 [expr {$yh - 6.2}] 28.0 [expr {$yt + 9.0}]
foreach y [list [expr {$yt + 8.0}] -35.5] {
    well_tap -45.0 27.5 $y
    foreach x {-44.5 26.8} {
        stack 1 4 $x $y 0.6 0.3
    }
}
foreach x {-44.5 26.8} {
    rect m4 [expr {$x - 0.3}] -35.5 [expr {$x + 0.3}] [expr {$yt + 8.0}]
}

# tail drain to the centre tap, clear of the control lines
stack 3 5 12.7 [expr {$yt - 0.9}] 0.6 0.4
rect m5 11.0 [expr {$yt - 3.0}] 14.4 [expr {$yt - 0.5}]
cut via5 12.7 [expr {$yt - 1.75}] 2.4 1.5
rect m6 [expr {-$ct_half}] [expr {$yt - 3.2}] 14.4 [expr {$yt - 0.3}]
cut via6 0 [expr {$yt - 1.75}] 4.0 2.4
rect m7 [expr {-$ct_half}] [expr {$yh - 2.45}] $ct_half $north

# hv leg switches under their legs, gates from codeb below
set legs {
    0 -38.68 1 10 tail1
    1 -35.06 2 10 tail2
    2 -30.12 4 10 tail3
    3 -21.66 10 8 tail4
}
foreach {bit x count width leg} $legs {
    place legsw$bit sg13_hv_pmos $x $yh [concat $long w $width l 0.45 nf $count]
    if {$count > 1} {
        strap [contacts $x $count 0.45 1] [expr {$yh + 0.8}] [expr {$yh + 1.6}]
        strap [contacts $x $count 0.45 0] [expr {$yh - 1.6}] [expr {$yh - 0.8}]
        set half [expr {$count * 0.415}]
        gate_cuts [expr {$x - $half}] [expr {$x + $half}] [expr {$yh - $width / 2.0 - 0.22}]
        set drains [contacts $x $count 0.45 0]
    } else {
        strap [expr {$x + 0.415}] [expr {$yh + 0.8}] [expr {$yh + 1.6}] [expr {$x - 0.585}]
        strap [expr {$x - 0.415}] [expr {$yh - 1.6}] [expr {$yh - 0.8}]
        cut via2 $x [expr {$yh - $width / 2.0 - 0.22}]
        set drains [expr {$x - 0.415}]
    }
    foreach d $drains {
        cut via3 $d [expr {$yh - 1.2}] 0.2 0.4
    }
    # leg from the tail drain strap
    set lx $drain_x($leg)
    rect m3 [expr {$lx - 0.15}] [expr {$yh + 0.8}] [expr {$lx + 0.15}] [expr {$yt - 0.6}]
}
# level drain down to the vsw line
rect m3 [expr {$drain_x(level) - 0.15}] [expr {$yh + 4.5}] [expr {$drain_x(level) + 0.15}] [expr {$yt - 0.6}]
cut via3 $drain_x(level) [expr {$yh + 4.5}]
rect m4 -39.3 [expr {$yh - 1.55}] -14.3 [expr {$yh - 0.85}]
stack 4 6 -15.5 [expr {$yh - 1.2}] 2.4 2.4
rect m6 -16.7 [expr {$yh - 2.4}] $ct_half [expr {$yh + 0.0}]
cut via6 0 [expr {$yh - 1.2}] 4.0 2.0

# code level shift: an inverter and a buffer a bit, gates on metal4 from below
foreach bit {0 1 2 3} {
    set xi [expr {-8.75 + 5.0 * $bit}]
    set xb [expr {$xi + 2.5}]
    place invp$bit sg13_hv_pmos $xi $yh [concat $long w 2 l 0.45 topc 0]
    place invn$bit sg13_hv_nmos $xi $yn [concat $long w 1 l 0.45 botc 0]
    place bufp$bit sg13_lv_pmos $xb $yh [concat $long w 10 l 0.45 topc 0]
    place bufn$bit sg13_hv_nmos $xb $yn [concat $long w 1 l 0.45 botc 0]
    foreach name [list bufp$bit bufn$bit] {
        # drain on the east side, next to the sel line
        select cell $name
        sideways
        select clear
    }

    # inverter: code in, codeb on the west strips
    # gate cuts sit off centre on their pads, clear of the strip beside them
    set gi [expr {$xi + 0.2}]
    rect m4 [expr {$gi - 0.15}] -153.5 [expr {$gi + 0.15}] [expr {$yh - 1.22}]
    stack 2 4 $gi [expr {$yh - 1.22}]
    stack 2 4 $gi [expr {$yn + 0.72}]
    set d [expr {$xi - 0.415}]
    cut via2 $d $yh 0.19 0.8
    cut via2 $d $yn 0.19 0.4
    rect m3 [expr {$d - 0.15}] -61.0 [expr {$d + 0.15}] [expr {$yh + 0.4}]
    # sources by metal1 to the well tap above and the tie below
    set s [expr {$xi + 0.415}]
    rect m1 [expr {$s - 0.13}] [expr {$yh + 0.5}] [expr {$s + 0.13}] -35.5
    rect m1 [expr {$s - 0.13}] -58.6 [expr {$s + 0.13}] [expr {$yn - 0.4}]
    rect m2 [expr {$s - 0.15}] [expr {$yn - 0.5}] [expr {$s + 0.15}] [expr {$yn + 0.2}]

    # buffer: codeb in, sel out on the east strips, vsw on the west
    set gb [expr {$xb - 0.2}]
    rect m3 [expr {$d - 0.15}] -50.15 [expr {$gb + 0.15}] -49.85
    rect m4 [expr {$gb - 0.15}] [expr {$yn + 0.72}] [expr {$gb + 0.15}] [expr {$yh - 5.22}]
    stack 3 4 $gb -50.0
    stack 2 4 $gb [expr {$yh - 5.22}]
    stack 2 4 $gb [expr {$yn + 0.72}]
    set sel [expr {$xb + 0.415}]
    cut via2 $sel $yh 0.19 1.6
    cut via2 $sel $yn 0.19 0.4
    rect m3 [expr {$sel - 0.15}] $yn [expr {$sel + 0.15}] [expr {$yh + 0.9}]
    stack 3 5 $sel [expr {$yh + 0.9}]
    set s [expr {$xb - 0.415}]
    cut via2 $s $yh 0.19 1.6
    rect m3 [expr {$s - 0.15}] $yh [expr {$s + 0.15}] [expr {$yh + 4.5}]
    cut via3 $s [expr {$yh + 4.5}]
    rect m1 [expr {$s - 0.13}] -58.6 [expr {$s + 0.13}] [expr {$yn - 0.4}]
    rect m2 [expr {$s - 0.15}] [expr {$yn - 0.5}] [expr {$s + 0.15}] [expr {$yn + 0.2}]

    # codeb west to its leg switch gate on metal2
    set y [expr {-51.0 - 0.6 * $bit}]
    set leg_x [lindex $legs [expr {$bit * 5 + 1}]]
    set leg_w [lindex $legs [expr {$bit * 5 + 3}]]
    cut via2 $d $y 0.19 0.19
    rect m2 [expr {$leg_x - 0.15}] [expr {$y - 0.15}] [expr {$d + 0.15}] [expr {$y + 0.15}]
    cut via2 $leg_x $y 0.19 0.19
    rect m3 [expr {$leg_x - 0.15}] $y [expr {$leg_x + 0.15}] [expr {$yh - $leg_w / 2.0 - 0.22}]

    # divider to half of codeb for the off-state plates
    place rtop$bit rhigh $d -79.5 [concat $resistor w 0.5 l 37]
    place rbot$bit rhigh $plate_x($bit) -79.5 [concat $resistor w 0.5 l 37]
    head $d -60.76
    cut via2 $d -60.76
    head $plate_x($bit) -60.76
    rect m1 [expr {$plate_x($bit) - 0.13}] -60.76 [expr {$plate_x($bit) + 0.13}] -58.6
    rect m2 [expr {$d - 0.3}] -98.54 [expr {$plate_x($bit) + 0.3}] -97.94
    stack 2 5 $plate_x($bit) -98.24
}
# vsw line over the buffers
rect m4 -73.8 [expr {$yh + 4.2}] 8.6 [expr {$yh + 4.8}]
tie -12.0 12.0 -58.6
rect m1 -12.0 -58.85 $east -58.35

# follower bias east of the dividers
set yb -68.0
place sinkd sg13_lv_nmos 33.0 $yb [concat $long w 5 l 1 nf 2]
place sink sg13_lv_nmos 46.0 $yb [concat $long w 5 l 1 nf 8]
place fol sg13_lv_nmos 56.0 $yb [concat $long w 4 l 0.5 nf 4]
foreach {x count} {33.0 2 46.0 8} {
    strap [contacts $x $count 1 1] [expr {$yb - 1.2}] [expr {$yb - 0.6}]
    set half [expr {$count * 0.69}]
    gate_cuts [expr {$x - $half}] [expr {$x + $half}] [expr {$yb + 2.72}]
    # sources down to the tie
    set source [lindex [contacts $x $count 1 1] 0]
    rect m3 [expr {$source - 0.15}] [expr {$yb - 4.5}] [expr {$source + 0.15}] [expr {$yb - 0.6}]
    stack 1 3 $source [expr {$yb - 4.5}] 0.3 0.3
}
# fb: drain and gate of the diode, gate of the sink
strap [contacts 33.0 2 1 0] [expr {$yb + 0.6}] [expr {$yb + 1.2}]
rect m3 31.475 [expr {$yb + 0.6}] 34.525 [expr {$yb + 2.865}]
rect m3 21.17 [expr {$yb + 2.575}] 51.52 [expr {$yb + 2.865}]
rect m3 [expr {$drain_x(folbias) - 0.15}] [expr {$yb + 2.575}] [expr {$drain_x(folbias) + 0.15}] [expr {$yt - 1.2}]
# vsd: sink drain and follower source to the east vsd line
strap [concat [contacts 46.0 8 1 0] [contacts 56.0 4 0.5 1]] [expr {$yb + 0.6}] [expr {$yb + 1.2}] "" 62.3
stack 3 5 62.0 [expr {$yb + 0.9}] 0.6 0.4
# follower drain to vreg, gate from vr6
strap [contacts 56.0 4 0.5 0] [expr {$yb - 1.2}] [expr {$yb - 0.6}] "" 69.3
cut via3 69.0 [expr {$yb - 0.9}] 0.4 0.4
cut via2 56.0 [expr {$yb + 2.22}]
# the pad spans the gate contacts on either side, so it leaves no notch in the bar
rect m2 55.65 [expr {$yb + 2.07}] 56.35 [expr {$yb + 2.37}]
rect m3 55.85 [expr {$yb + 2.22}] 56.15 -61.0
cut via3 56.0 -61.0
rect m4 24.2 -61.3 56.3 -60.7
foreach y [list [expr {$yb + 4.5}] [expr {$yb - 4.5}]] {
    tie 26.0 60.0 $y
    rect m1 26.0 [expr {$y - 0.25}] $east [expr {$y + 0.25}]
}

# long resistors in the side channels
set channel 73.5
place rsw rppd -$channel 13.43 [concat $resistor w 1 l 156]
place rvref rppd $channel 6.0 [concat $resistor w 1 l 92]
place rbias rppd $channel -110.0 [concat $resistor w 1 l 19]
rect m1 $west 91.52 -$channel 91.82
rect m1 $channel 52.09 $east 52.39
# vsw from rsw down to the switch cap and up to the buffers
stack 2 4 -$channel -64.81 0.6 0.4
rect m4 [expr {-$channel - 0.3}] -104.0 [expr {-$channel + 0.3}] [expr {$yh + 4.8}]
# vr6 from rvref to the level drain line
stack 2 3 $channel -40.24 0.6 0.4
rect m3 24.35 -40.39 $channel -40.09
rect m4 24.2 -101.0 24.8 [expr {$yt - 0.9}]
stack 3 4 24.5 [expr {$yt - 0.9}] 0.3 0.4
cut via3 24.5 -40.24 0.3 0.3
# pb from the tail gate line to rbias and down to its cap
rect m4 71.2 -101.0 71.8 [expr {$yt + 6.3}]
cut via3 71.5 [expr {$yt + 6.3}] 0.4 0.4
stack 2 3 $channel -100.26 0.6 0.4
rect m3 71.35 -100.41 $channel -100.11
cut via3 71.5 -100.26 0.3 0.3
# ibn from rbias to the reference line
rect m2 18.0 -119.89 $channel -119.59
cut via2 18.14 -119.74 0.2 0.2
rect m3 17.99 -154.0 18.29 [expr {$yt - 2.365}]
# vreg from the south to the tail line
rect m4 68.7 -156.0 69.3 [expr {$yt + 1.35}]
cut via3 69.0 [expr {$yt + 0.9}] 0.4 0.4

# bias caps along the south edge, tops aligned
set cap_top -106.0
set bias_caps {
    csw 20.0 -61.42
    cvsd 44.7 -25.89
    cvref 25.8 12.56
    cbias 36.5 46.91
}
foreach {name side x} $bias_caps {
    set y [expr {$cap_top - $side / 2.0 - 0.6}]
    place $name cap_cmim $x $y [list w $side l $side wmax 75 lmax 75]
    if {$name ne "cbias"} {
        # bottom plate to the ring
        rect m5 [expr {$x - 1.0}] [expr {$south + 0.1}] [expr {$x + 1.0}] [expr {$y - $side / 2.0}]
        stack 1 5 $x [expr {$south + 0.6}] 1.0 0.4
    }
}
rect m5 65.7 -126.0 69.5 -124.0
cut via4 69.0 -125.0 0.4 0.4
# top plates: vsw, vsd, vr6, pb
stack 4 6 -$channel -103.0 2.4 2.4
rect m6 -74.7 -110.0 -68.0 -101.8
rect m5 -62.3 -104.0 62.3 -103.0
cut via5 -25.89 -103.5 2.4 1.0
rect m6 -27.5 -108.0 -24.3 -102.7
stack 4 6 24.5 -100.5 2.4 2.4
rect m6 22.0 -108.0 25.8 -99.2
stack 4 6 71.5 -100.5 2.4 2.4
rect m6 63.0 -110.0 72.8 -99.2

# ports
port_label p m7 [expr {-($bus_in + $bus_out) / 2.0}] [expr {$north - 0.5}]
port_label n m7 [expr {($bus_in + $bus_out) / 2.0}] [expr {$north - 0.5}]
port_label ct m7 0 [expr {$north - 0.5}]
port_label vss m1 -40.0 [expr {$south + 0.6}]
port_label vreg m4 69.0 -155.5
port_label vtune m4 -30.0 -155.2
port_label ibn m3 18.14 -153.8
foreach bit {0 1 2 3} {
    port_label code$bit m4 [expr {-8.55 + 5.0 * $bit}] -153.3
}

write_gds vco_core
quit -noprompt
