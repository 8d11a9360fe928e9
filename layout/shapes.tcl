proc rect {layer x0 y0 x1 y1} {
    set left [format %.3f [expr {min($x0, $x1)}]]
    set right [format %.3f [expr {max($x0, $x1)}]]
    set bottom [format %.3f [expr {min($y0, $y1)}]]
    set top [format %.3f [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# smallest cut region and the extra metal below and above it
array set cut_size {via1 0.2 via2 0.2 via3 0.2 via4 0.2 via5 0.62 via6 1.9}
array set cut_extra {via1 {0.05 0.05} via2 {0.05 0.05} via3 {0.05 0.05} via4 {0.05 0.05} via5 {0 0.32} via6 {0 0}}

proc cut {kind x y {width 0} {height 0}} {
    global cut_size cut_extra
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6} via6 {m6 m7}}
    set half_w [expr {max($width, $cut_size($kind)) / 2.0}]
    set half_h [expr {max($height, $cut_size($kind)) / 2.0}]
    foreach metal [dict get $metals $kind] extra $cut_extra($kind) {
        rect $metal [expr {$x - $half_w - $extra}] [expr {$y - $half_h - $extra}] \
            [expr {$x + $half_w + $extra}] [expr {$y + $half_h + $extra}]
    }
    rect $kind [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# cuts from metal "from" up to metal "to" (1 to 7) at one place
proc stack {from to x y {width 0} {height 0}} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y $width $height
    }
    # metal between two cuts is padded to its area rule
    set half_w [expr {max($width / 2.0, 0.2)}]
    set half_h [expr {max($height / 2.0, 0.2)}]
    for {set level [expr {$from + 1}]} {$level < $to && $level < 5} {incr level} {
        rect m$level [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
}

# a device of the kit's generator, centred at (x, y); turn rotates it clockwise
proc place {name type x y parameters {turn 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$parameters
    select cell $name
    if {$turn} {
        clockwise $turn
    }
    set bounds [box values]
    move e [format %.3f [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]]um
    move n [format %.3f [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]]um
    select clear
}

# contact strips of a mos of one parity, counted from its west end, or its east end for a direction of -1
proc contacts {x nf l parity {direction 1}} {
    set pitch [expr {$l + 0.38}]
    set found {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend found [expr {$x + $direction * ($k - $nf / 2.0) * $pitch}]
    }
    return $found
}

# via2 on each listed contact strip, and a metal3 strap over them
proc strap {xs y0 y1 {left ""} {right ""}} {
    foreach x $xs {
        rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
    }
    set xs [lsort -real $xs]
    if {$left eq ""} {set left [expr {[lindex $xs 0] - 0.145}]}
    if {$right eq ""} {set right [expr {[lindex $xs end] + 0.145}]}
    rect m3 $left $y0 $right $y1
}

# via2 along a gate bar of metal2 (0.29 high) from x0 to x1
proc gate_cuts {x0 x1 y} {
    if {$x1 - $x0 >= 1.2} {
        for {set x [expr {$x0 + 0.2}]} {$x < $x1 - 0.3} {set x [expr {$x + 1.0}]} {
            rect via2 $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
        }
    } else {
        set x [expr {($x0 + $x1) / 2.0}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m3 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}

proc tie {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    rect psc [expr {$x0 + 0.2}] [expr {$y - 0.15}] [expr {$x1 - 0.2}] [expr {$y + 0.15}]
    rect m1 [expr {$x0 + 0.1}] [expr {$y - 0.25}] [expr {$x1 - 0.1}] [expr {$y + 0.25}]
}

# pad of metal2 over a resistor head, which alone is below the metal2 area rule
proc head {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc port_label {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# substrate ring on metal1 round the cell
proc guard_ring {west south east north} {
    rect psd $west $south $east [expr {$south + 1.2}]
    rect psd $west [expr {$north - 1.2}] $east $north
    rect psd $west $south [expr {$west + 1.2}] $north
    rect psd [expr {$east - 1.2}] $south $east $north
    foreach {x0 y0 x1 y1} [list \
            [expr {$west + 0.3}] [expr {$south + 0.45}] [expr {$east - 0.3}] [expr {$south + 0.75}] \
            [expr {$west + 0.3}] [expr {$north - 0.75}] [expr {$east - 0.3}] [expr {$north - 0.45}] \
            [expr {$west + 0.45}] [expr {$south + 0.3}] [expr {$west + 0.75}] [expr {$north - 0.3}] \
            [expr {$east - 0.75}] [expr {$south + 0.3}] [expr {$east - 0.45}] [expr {$north - 0.3}]] {
        rect psc $x0 $y0 $x1 $y1
    }
    rect m1 [expr {$west + 0.1}] [expr {$south + 0.1}] [expr {$east - 0.1}] [expr {$south + 1.1}]
    rect m1 [expr {$west + 0.1}] [expr {$north - 1.1}] [expr {$east - 0.1}] [expr {$north - 0.1}]
    rect m1 [expr {$west + 0.1}] [expr {$south + 0.1}] [expr {$west + 1.1}] [expr {$north - 0.1}]
    rect m1 [expr {$east - 1.1}] [expr {$south + 0.1}] [expr {$east - 0.1}] [expr {$north - 0.1}]
}

# the top cell to the file that scripts/layout.tcl names in CELL_GDS, or to cell.gds
proc write_gds {cell} {
    global env
    set variable [string toupper $cell]_GDS
    select top cell
    if {[info exists env($variable)]} {
        gds write $env($variable)
    } else {
        gds write $cell.gds
    }
}
