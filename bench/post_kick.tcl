#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_kick.tcl   ring-down figures of the two kick runs
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::ring
package require pq::rawfile
package require pq::files

# The kick's start, a copy of Xshape's t0 in the kick bench.
set kick 1e-9

set folder [lindex $argv 0]
set folder [::pq::rawfile::run_folder $folder post_kick.tcl]

# ---------------------------------------------------------------- integration

# Both runs must have been trapezoidal: under Gear a growing ring can read
# as a decaying one. The bench echoes the method after each run.
set log [file join $folder run.log]
if {![file exists $log]} {
    puts stderr "post_kick.tcl: $log is missing, so the integration method is unknown"
    exit 1
}
set text [::pq::files::read_text $log]
set listed {}
foreach {- method} [regexp -all -inline -line {^integration: (\S+)} $text] {
    lappend listed $method
}
if {$listed ne {trap trap}} {
    puts stderr "post_kick.tcl: the runs' integration methods are '$listed', not two trapezoidal ones"
    exit 1
}
puts "integration: $listed"

# ---------------------------------------------------------------- figures

set nodes {rfout v(rfout) vdd v(vdd) gate v(xtop.g1p)}
foreach run {gate vdd} {
    set raw [::pq::rawfile::read [file join $folder kick_$run.raw] {time v(rfout) v(vdd) v(xtop.g1p)}]
    set times [::pq::rawfile::vector $raw time]
    foreach {node vector} $nodes {
        set values [::pq::rawfile::vector $raw $vector]
        set result [::pq::ring::decay_db $times $values $kick]
        puts [format "kick into %s, %s: final %.6f V, before the kick %.3g V, 0 to 5 ns %.3g V, 40 to 50 ns %.3g V" \
            $run $node [dict get $result reference] [dict get $result rest] [dict get $result early] [dict get $result late]]
        if {$node ne "gate"} {
            puts [format "%s_%s_db = %.2f" $run $node [dict get $result db]]
        }
    }
}
