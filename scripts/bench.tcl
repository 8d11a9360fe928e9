# runs one bench through signoff sim while designing: make core, push, regnoise, pn
set config signoff/gaurix.toml
set corners typ
set extra {}
set bench [lindex $argv 0]
set arguments [lrange $argv 1 end]

while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --corners {
            set arguments [lassign $arguments corners]
            if {$corners eq "all"} {
                set corners typ,slow_hot,slow_cold,fast_cold
            }
        }
        --sweep {
            set arguments [lassign $arguments name first last]
            set values {}
            for {set value $first} {$value <= $last} {incr value} {
                lappend values $value
            }
            lappend extra --at $name=[join $values ,]
        }
        default {
            error "unknown option $option"
        }
    }
}
if {[info exists ::env(CORNER)] && $::env(CORNER) ne "" && $corners eq "typ" && $bench ne "core"} {
    set corners $::env(CORNER)
}

set cores [exec nproc]
set status [catch {
    exec signoff sim $config $bench --corner $corners -j $cores {*}$extra >@ stdout 2>@ stderr
} message]
if {$status} {
    puts stderr "signoff sim $bench failed: $message"
    exit 1
}
