#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build cosim]
file delete -force $build
file mkdir $build
cd $build

# no --timing: the logic has no delays, and without it the library evaluates
# the model on every input change, which is what clocks the flops
set sources [list \
    [file join $root rtl gaurix_cal_cosim.sv] \
    [file join $root rtl gaurix_cal.sv] \
    [file join $root rtl gaurix_clock_gate.sv]]
set options [list --no-timing --top-module gaurix_cal_cosim -Wno-fatal --CFLAGS -O2]

if {[catch {exec ngspice vlnggen -- {*}$options {*}$sources >@ stdout 2>@ stderr} message]} {
    puts stderr "vlnggen failed: $message"
    exit 1
}

# vlnggen takes the library name from a .v source only, so with .sv sources it
# writes a library with an empty base name (.so)
if {![file exists .so]} {
    puts stderr "vlnggen made no library"
    exit 1
}
file rename -force .so gaurix_cal_cosim.so
puts "built [file join $build gaurix_cal_cosim.so]"
