package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts merge_fingers.tcl]

proc merged_case {} {
    global root
    set channel [open [file join $root tests cases fingers.spice]]
    set text [read $channel]
    close $channel
    return [fingers::merge $text {sg13_lv_nmos}]
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test fingers_join {fingers on the same nets and length become one device with summed sizes} -body {
    set line [device [merged_case] X0]
    list [lrange $line 1 5] [lsort [lrange $line 6 end]]
} -result {{d g s b sg13_lv_nmos} {ad=1p as=5p l=0.13u ng=2 pd=4u pre_layout=0 ps=14u w=10u}}

test mirrored_finger {a finger drawn with drain and source swapped joins with its areas swapped} -body {
    list [device [merged_case] X1]
} -result {{}}

test other_length {a finger of another length stays apart} -body {
    lsort [lrange [device [merged_case] X2] 6 end]
} -result {ad=1p as=1p l=0.5u ng=1 pd=4u pre_layout=0 ps=4u w=5u}

test passives_kept {capacitors, resistors and other devices pass unchanged} -body {
    set text [merged_case]
    list [device $text X3] [device $text C0] [device $text R0]
} -result {{X3 d s cap_cmim l=10u w=10u} {C0 d b 1.5f} {R0 d s 1e15}}

test device_count {four device lines become three} -body {
    llength [lsearch -all -regexp [split [merged_case] "\n"] {^X}]
} -result 3

test multiplier_refused {a device with m other than 1 fails} -body {
    fingers::merge "X0 d g s b sg13_lv_nmos w=5u l=0.13u m=2" {sg13_lv_nmos}
} -returnCodes error -match glob -result {device with m*}

test garbled_size {an unreadable width fails} -body {
    fingers::merge "X0 d g s b sg13_lv_nmos w=5x l=0.13u" {sg13_lv_nmos}
} -returnCodes error -match glob -result {unreadable number*}

test missing_length {a device without l fails} -body {
    fingers::merge "X0 d g s b sg13_lv_nmos w=5u" {sg13_lv_nmos}
} -returnCodes error -match glob -result {device without w or l*}

test suffixes {scale suffixes are read} -body {
    list [expr {abs([fingers::number 2.5u] - 2.5e-6) < 1e-18}] [fingers::number 3Meg] [fingers::number 4p] [fingers::number 1e-3]
} -result {1 3000000.0 4e-12 0.001}

cleanupTests
