namespace eval netlist {}

# the subcircuits of SPICE files and of every file they include, as a dict of
# name -> {ports instances}, with the top level under the empty name
proc netlist::parse {paths {netlist {}}} {
    if {![dict exists $netlist ""]} {
        dict set netlist "" [dict create ports {} instances {}]
    }
    foreach path $paths {
        set netlist [parse_file $path $netlist 0]
    }
    return $netlist
}

proc netlist::parse_file {path netlist depth} {
    if {$depth > 20} {
        error "includes nested more than 20 deep at $path"
    }
    if {![file isfile $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path]
    set lines {}
    foreach line [split [::read $channel] "\n"] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set current ""
    set control 0
    foreach line $lines {
        regsub {;.*$} $line "" line
        regsub {\s\$(\s.*)?$} $line "" line
        set words [regexp -inline -all {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$control} {
            set control [expr {$first ne ".endc"}]
            continue
        }
        switch -- $first {
            .control {
                set control 1
            }
            .end {
                break
            }
            .include - .inc {
                set target [string trim [lindex $words 1] {"'}]
                set nearby [file join [file dirname $path] $target]
                if {[file isfile $nearby]} {
                    set target $nearby
                } elseif {![file isfile $target]} {
                    error "$path includes $target, which is missing"
                }
                set netlist [parse_file $target $netlist [expr {$depth + 1}]]
            }
            .subckt {
                set current [string tolower [lindex $words 1]]
                if {$current eq "" || ($current in [dict keys $netlist])} {
                    error "subcircuit '$current' is defined twice or has no name ($path)"
                }
                dict set netlist $current [dict create ports [nodes [lrange $words 2 end]] instances {}]
            }
            .ends {
                set current ""
            }
            default {
                if {[string index $first 0] ne "x"} {
                    continue
                }
                set nodes [nodes [lrange $words 1 end]]
                if {[llength $nodes] < 2} {
                    error "instance $first in $path has no nodes"
                }
                set instance [dict create name $first model [lindex $nodes end] nodes [lrange $nodes 0 end-1]]
                dict with netlist $current {
                    lappend instances $instance
                }
            }
        }
    }
    return $netlist
}

# the leading node names of a line, up to its parameters, in lower case
proc netlist::nodes {words} {
    set nodes {}
    foreach word $words {
        if {[string tolower $word] eq "params:"} {
            break
        }
        if {[string first = $word] >= 0} {
            # a spaced "w = 1u" has taken its name for a node
            if {[string index $word 0] eq "="} {
                set nodes [lrange $nodes 0 end-1]
            }
            break
        }
        lappend nodes [string tolower $word]
    }
    return $nodes
}

# every chain of instances from the top level down to an instance of cell,
# each a list of {instance subcircuit} pairs
proc netlist::find_instances {netlist cell {path {}}} {
    set parent [expr {[llength $path] ? [lindex $path end 1] : ""}]
    if {[llength $path] > 50} {
        error "instances nested more than 50 deep below [lindex $path 0 0]"
    }
    set found {}
    foreach instance [dict get $netlist $parent instances] {
        set model [dict get $instance model]
        if {![dict exists $netlist $model]} {
            continue
        }
        set below [concat $path [list [list [dict get $instance name] $model]]]
        if {$model eq $cell} {
            lappend found $below
        } else {
            lappend found {*}[find_instances $netlist $cell $below]
        }
    }
    return $found
}

# the simulator's name of a node of the last subcircuit on path
proc netlist::resolve {netlist path node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[llength $path] == 0} {
        return $node
    }
    lassign [lindex $path end] name model
    set position [lsearch -exact [dict get $netlist $model ports] $node]
    if {$position < 0} {
        set names {}
        foreach step $path {
            lappend names [lindex $step 0]
        }
        return [join [concat $names [list $node]] .]
    }
    set parent [expr {[llength $path] > 1 ? [lindex $path end-1 1] : ""}]
    foreach instance [dict get $netlist $parent instances] {
        if {[dict get $instance name] eq $name} {
            set nodes [dict get $instance nodes]
            if {$position >= [llength $nodes]} {
                error "$name connects [llength $nodes] nodes, fewer than the ports of $model"
            }
            return [resolve $netlist [lrange $path 0 end-1] [lindex $nodes $position]]
        }
    }
    error "no instance $name in [expr {$parent eq "" ? "the top level" : $parent}]"
}

# the devices of the given models in the last subcircuit of path,
# each as its full name and its terminals as the simulator names them
proc netlist::devices {netlist path models} {
    set prefix {}
    foreach step $path {
        lappend prefix [lindex $step 0]
    }
    set devices {}
    foreach instance [dict get $netlist [lindex $path end 1] instances] {
        if {[dict get $instance model] ni $models} {
            continue
        }
        set terminals {}
        foreach node [dict get $instance nodes] {
            lappend terminals [resolve $netlist $path $node]
        }
        lappend devices [list [join [concat $prefix [list [dict get $instance name]]] .] $terminals]
    }
    return $devices
}

# how many devices of the given models a subcircuit holds
proc netlist::count {netlist cell models} {
    if {![dict exists $netlist $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set count 0
    foreach instance [dict get $netlist $cell instances] {
        if {[dict get $instance model] in $models} {
            incr count
        }
    }
    return $count
}
