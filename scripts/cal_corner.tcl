# make cal CORNER=slow TEMP=125: the corner of signoff/gaurix.toml with that
# process and temperature, or a named corner as it stands
set process [expr {[info exists ::env(CORNER)] && $::env(CORNER) ne "" ? $::env(CORNER) : "typ"}]
set temp [expr {[info exists ::env(TEMP)] ? $::env(TEMP) : ""}]
set named {typ {typ 27} slow_hot {slow 125} slow_cold {slow -40} fast_cold {fast -40}}

set extra {}
if {[dict exists $named $process]} {
    set corner $process
    if {$temp ne "" && $temp != [lindex [dict get $named $process] 1]} {
        lappend extra --at temp=$temp
    }
} else {
    set corner ""
    dict for {name setting} $named {
        lassign $setting kind corner_temp
        if {$kind eq $process && ($temp eq "" || $temp == $corner_temp)} {
            set corner $name
            break
        }
    }
    if {$corner eq ""} {
        # a temperature no corner has: the first corner of that process, moved to it
        dict for {name setting} $named {
            if {[lindex $setting 0] eq $process} {
                set corner $name
                lappend extra --at temp=$temp
                break
            }
        }
    }
    if {$corner eq ""} {
        puts stderr "CORNER must be typ, slow or fast, or one of [join [dict keys $named] {, }]"
        exit 1
    }
}
puts "cal at $corner [join $extra]"
if {[catch {exec signoff sim signoff/gaurix.toml cal --corner $corner {*}$extra >@ stdout 2>@ stderr}]} {
    exit 1
}
