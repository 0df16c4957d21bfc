#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# seq_bench.tcl   pq_seq with pq_model in Icarus, self-checking
# ------------------------------------------------------------------------------

# tclsh bench/seq_bench.tcl [FOLDER]
#
# Sources are taken from the current folder, which signoff sets to the
# project's root or to its patched copy; the build goes to FOLDER, or to
# $SIGNOFF_DIR under signoff.

if {[llength $argv] == 1} {
    set out [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    puts stderr "usage: tclsh bench/seq_bench.tcl FOLDER"
    exit 2
}
file mkdir $out

set sources    {rtl/pq_seq.sv model/pq_model.sv bench/seq_tb.sv}
set parameters [file normalize model/pq_model_typ.params]

# ---------------------------------------------------------------- compile and run

if {[catch {exec iverilog -g2012 -o $out/seq_tb {*}$sources 2>@1} message]} {
    puts stderr "seq_bench.tcl: compilation failed\n$message"
    exit 1
}

# vvp exits non-zero on $fatal, which the model raises for a missing or
# unreadable parameter.
set status [catch {exec vvp -n $out/seq_tb +pq_model_params=$parameters 2>@1} log]
set channel [open $out/seq.log w]
puts $channel $log
close $channel
puts $log
if {$status} {
    puts stderr "seq_bench.tcl: the simulation failed, see $out/seq.log"
    exit 1
}

# ---------------------------------------------------------------- figures

foreach name {failures unknown_outputs} {
    set found [regexp -all -line -inline "^$name = (\\d+)\$" $log]
    if {[llength $found] != 2} {
        puts stderr "seq_bench.tcl: $name printed [expr {[llength $found] / 2}] times, not once"
        exit 1
    }
}
