source [file join [file dirname [info script]] measure.tcl]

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
            set sweep [list $name $values]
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
if {![info exists sweep]} {
    if {$status} {
        puts stderr "signoff sim $bench failed: $message"
        exit 1
    }
    exit 0
}

# a sweep is judged here by its own figures, because the bench's rows hold at one point only
lassign $sweep name values
puts "\n$bench at [join [split $corners ,] {, }], by $name"
set failed 0
foreach corner [split $corners ,] {
    foreach value $values {
        set log build/signoff/gaurix.sim.$bench/spec/$bench/${corner}_${name}_$value.0/post.log
        set figures {}
        if {[file exists $log]} {
            set channel [open $log]
            set figures [measure::figures [read $channel]]
            close $channel
        }
        if {[dict size $figures] == 0} {
            puts "  $corner $name=$value: no figures (see $log)"
            set failed 1
            continue
        }
        set row "  $corner $name=$value:"
        dict for {figure number} $figures {
            append row " $figure=$number"
        }
        puts $row
    }
}
exit $failed
