#!/usr/bin/env tclsh
# usage: tclsh scripts/sleep_states.tcl ?FLOW_WORK?
# FLOW_WORK is the flow's work folder, build/flow after make flow

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_work [file join $root build flow]
if {[llength $argv] > 0} {
    set flow_work [file normalize [lindex $argv 0]]
}
set results [file join $flow_work results ihp-sg13g2 gaurix_cal base]
set work [file join $flow_work sleep_states]
set output [file join $root scripts sleep_states.txt]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]

# the sleep taken: target 282 and settle 96, calibrated on the typical band table
set target 282
set settle 96
set band_table [file join $root tb logic band_table.txt]

proc fail {message} {
    puts stderr "sleep states: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file delete -force $work
file mkdir $work

# kit models for a functional run, each timing check's delayed copy of a pin
# replaced by the pin, because Icarus leaves those copies undriven
set models [read_text [file join $kit verilog sg13g2_stdcell.v]]
regsub -all {\mdelayed_(\w+)} $models {\1} models
write_text [file join $work cells.v] $models

# pin directions
set inputs [dict create]
set module ""
foreach line [split $models \n] {
    if {[regexp {^\s*module\s+(sg13g2_\w+)} $line -> module]} {
        dict set inputs $module {}
    } elseif {[regexp {^\s*endmodule} $line]} {
        set module ""
    } elseif {$module ne "" && [regexp {^\s*input\s+([^;]+);} $line -> list]} {
        foreach pin [split $list ,] {
            dict lappend inputs $module [string trim $pin]
        }
    }
}

# routed instances
set instances {}
foreach line [split [read_text [file join $results 6_final.v]] \n] {
    if {[regexp {^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\(} $line -> master name]} {
        if {![dict exists $inputs $master]} {
            fail "$master is not in the kit's Verilog"
        }
        lappend instances $name $master
    }
}
if {[llength $instances] == 0} {
    fail "6_final.v holds no kit cell"
}
set routed [dict create]
foreach {name master} $instances {
    dict incr routed $master
}

# physical-only cells are left out of 6_final.v, so their counts come from the DEF
set placed [dict create]
set inside 0
foreach line [split [read_text [file join $results 6_final.def]] \n] {
    if {[regexp {^COMPONENTS } $line]} {
        set inside 1
    } elseif {[regexp {^END COMPONENTS} $line]} {
        set inside 0
    } elseif {$inside && [regexp {^\s*-\s+\S+\s+(sg13g2_\w+)} $line -> master]} {
        dict incr placed $master
    }
}
if {[dict size $placed] == 0} {
    fail "6_final.def places no kit cell"
}
set physical [dict create]
dict for {master count} $placed {
    set extra [expr {$count - ([dict exists $routed $master] ? [dict get $routed $master] : 0)}]
    if {$extra < 0} {
        fail "6_final.v holds more $master than the DEF"
    }
    if {$extra > 0} {
        if {![dict exists $inputs $master] || [llength [dict get $inputs $master]] > 0} {
            fail "$extra $master with inputs are placed but not in 6_final.v"
        }
        dict set physical $master $extra
    }
}
dict for {master count} $routed {
    if {![dict exists $placed $master]} {
        fail "$master is in 6_final.v but not placed"
    }
}
set signal_cells [expr {[llength $instances] / 2}]
set physical_cells [tcl::mathop::+ 0 {*}[dict values $physical]]

# band table for the behavioural VCO
set band {}
foreach line [split [read_text $band_table] \n] {
    if {[regexp {^\s*(\d+)\s+([0-9.]+)\s*$} $line -> code mhz]} {
        lappend band $mhz
    }
}
if {[llength $band] != 16} {
    fail "the band table has [llength $band] codes"
}

# testbench: calibrate, sleep with both clocks stopped low, print every input and stored bit
set probes ""
foreach {name master} $instances {
    set reference [expr {[string index $name 0] eq "\\" ? "dut.$name ." : "dut.$name."}]
    foreach pin [dict get $inputs $master] {
        append probes "        \$fdisplay(file, \"%s %s %s=%b\", \"$master\", \"[string map {\\ \\\\} $name]\", \"$pin\", $reference$pin);\n"
    }
    if {[string match sg13g2_df* $master]} {
        append probes "        \$fdisplay(file, \"%s %s %s=%b\", \"$master\", \"[string map {\\ \\\\} $name]\", \"Q\", ${reference}Q);\n"
    }
}
set bench [string map [list @BAND@ [join $band ", "] @TARGET@ $target @SETTLE@ $settle @PROBES@ $probes \
    @OUTPUT@ [file join $work levels.txt]] {`timescale 1ns / 1ps
module sleep_states_tb;
    logic       clk_ref = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic [8:0] target = 9'd@TARGET@;
    logic [7:0] settle = 8'd@SETTLE@;
    wire  [3:0] code;
    wire        done;
    wire        range_error;
    wire        fast_start;
    wire  [9:0] count;
    wire        gate;
    real        band[16] = '{@BAND@};
    bit         reference_on = 1'b1;
    bit         vco_on = 1'b1;
    int         file;

    gaurix_cal dut (
        .clk_ref (clk_ref), .div_clk (div_clk), .rst_n (rst_n), .pd (pd), .target (target), .settle (settle),
        .code (code), .done (done), .range_error (range_error), .fast_start (fast_start), .count (count), .gate (gate)
    );

    always begin
        #(500.0 / 26.0);
        clk_ref = reference_on ? !clk_ref : 1'b0;
    end

    always begin
        #(1000.0 / band[(^code === 1'bx) ? 4'd8 : code]);
        div_clk = vco_on ? !div_clk : 1'b0;
    end

    initial begin
        #100.0;
        rst_n = 1'b1;
        wait (done === 1'b1);
        #500.0;
        @(negedge clk_ref);
        #5.0;
        pd = 1'b1;
        vco_on = 1'b0;
        #200.0;
        reference_on = 1'b0;
        #500.0;
        $display("sleep code %0d done %b range_error %b fast_start %b gate %b", code, done, range_error, fast_start, gate);
        file = $fopen("@OUTPUT@", "w");
@PROBES@        $fclose(file);
        $finish;
    end

    initial begin
        #20000.0;
        $fatal(1, "no calibration within 20 us");
    end
endmodule
}]
write_text [file join $work sleep_states_tb.sv] $bench

set image [file join $work sleep_states.vvp]
set sources [list [file join $work sleep_states_tb.sv] [file join $results 6_final.v] [file join $work cells.v] \
    [file join $kit verilog sg13g2_udp.v]]
if {[catch {exec iverilog -g2012 -s sleep_states_tb -o $image {*}$sources 2>@1} message]} {
    fail "the gate-level bench did not compile: [string range $message 0 2000]"
}
if {[catch {exec vvp -n $image 2>@1} log]} {
    fail "the gate-level run failed: $log"
}
if {![regexp {sleep code (\d+) done 0 range_error 0 fast_start 1 gate 0} $log -> code]} {
    fail "the routed logic is not asleep as expected: $log"
}

# group by cell and levels
set groups [dict create]
set lines [split [string trim [read_text [file join $work levels.txt]]] \n]
set levels [dict create]
foreach {name master} $instances {
    dict set levels "$master $name" {}
}
foreach line $lines {
    if {![regexp {^(\S+) (\S+) (\S+)$} $line -> master name level]} {
        fail "unreadable probe line: $line"
    }
    if {![regexp {^\w+=[01]$} $level]} {
        fail "$name of $master is not at a known level: $level"
    }
    dict lappend levels "$master $name" $level
}
if {[dict size $levels] != $signal_cells} {
    fail "[dict size $levels] cells were probed of $signal_cells"
}
dict for {key pins} $levels {
    set wanted [llength [dict get $inputs [lindex $key 0]]]
    if {[string match sg13g2_df* [lindex $key 0]]} {
        incr wanted
    }
    if {[llength $pins] != $wanted} {
        fail "[lindex $key 1] has [llength $pins] levels of $wanted"
    }
}
dict for {key pins} $levels {
    dict incr groups "[lindex $key 0] [lsort $pins]"
}
dict for {master count} $physical {
    dict incr groups $master $count
}

set text "# generated by scripts/sleep_states.tcl from the routed calibration logic of make flow\n"
append text "# asleep with code $code kept (target $target, settle $settle, typical band table), pd high,\n"
append text "# both clocks stopped low; cell, count, input levels and each flop's stored bit (Q)\n"
foreach key [lsort [dict keys $groups]] {
    append text "[string trimright "[lindex $key 0] [dict get $groups $key] [lrange $key 1 end]"]\n"
}
write_text $output $text
puts "wrote $output: $signal_cells logic cells and $physical_cells physical cells in [dict size $groups] groups, code $code"
