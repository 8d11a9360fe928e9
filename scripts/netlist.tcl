namespace eval netlist {
    variable subcircuits {}
}

# reads the .subckt definitions of a SPICE file: ports and instances
proc netlist::load {path} {
    variable subcircuits
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set current ""
    foreach line $lines {
        set words [regexp -inline -all {\S+} [lindex [split $line ";"] 0]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend ports $word
            }
            dict set subcircuits $current [dict create ports $ports instances {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend nodes $word
            }
            set model [lindex $nodes end]
            set instance [dict create name [lindex $words 0] model $model nodes [lrange $nodes 0 end-1]]
            dict with subcircuits $current {
                lappend instances $instance
            }
        }
    }
}

proc netlist::subcircuit {name} {
    variable subcircuits
    if {![dict exists $subcircuits $name]} {
        error "no subcircuit $name is loaded"
    }
    return [dict get $subcircuits $name]
}

# the instance of a subcircuit by name
proc netlist::instance {parent name} {
    foreach instance [dict get [subcircuit $parent] instances] {
        if {[dict get $instance name] eq $name} {
            return $instance
        }
    }
    error "$parent has no instance $name"
}

# the simulator's name of a node seen inside a chain of instances
# path is a list of {instance subcircuit} pairs from the top; top holds the nets of the first instance
proc netlist::resolve {top path node} {
    if {$node eq "0"} {
        return 0
    }
    set depth [expr {[llength $path] - 1}]
    lassign [lindex $path $depth] name model
    set position [lsearch -exact [dict get [subcircuit $model] ports] $node]
    if {$position < 0} {
        set names {}
        foreach step $path {
            lappend names [lindex $step 0]
        }
        return [string tolower [join [concat $names [list $node]] .]]
    }
    if {$depth == 0} {
        return [lindex $top $position]
    }
    set parent [lindex $path [expr {$depth - 1}] 1]
    set connection [lindex [dict get [instance $parent $name] nodes] $position]
    return [resolve $top [lrange $path 0 end-1] $connection]
}

# every pair of terminals of the devices of one model inside the last subcircuit of path
proc netlist::terminal_pairs {top path models} {
    set model [lindex $path end 1]
    set pairs {}
    foreach instance [dict get [subcircuit $model] instances] {
        if {[dict get $instance model] ni $models} {
            continue
        }
        set nodes {}
        foreach node [dict get $instance nodes] {
            lappend nodes [resolve $top $path $node]
        }
        for {set i 0} {$i < [llength $nodes]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $nodes]} {incr j} {
                set a [lindex $nodes $i]
                set b [lindex $nodes $j]
                if {$a ne $b} {
                    lappend pairs [list [dict get $instance name] $a $b]
                }
            }
        }
    }
    return $pairs
}
