#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_wake.tcl   settling time and envelope errors of the wake run
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require pq::envelope
package require pq::rawfile

set frequency 2.44e9
set band_db   0.5
set tail      50
set limit     300e-9

set folder [lindex $argv 0]
set folder [::pq::rawfile::run_folder $folder post_wake.tcl]

set raw [::pq::rawfile::read [file join $folder wake.raw]]
set times [::pq::rawfile::vector $raw time]
set output [::pq::rawfile::vector $raw v(rfout)]
set enable [::pq::rawfile::vector $raw v(en)]
set ready [::pq::rawfile::vector $raw v(ready)]

# ---------------------------------------------------------------- edges

set high 0.0
foreach value $enable {
    set high [expr {max($high, $value)}]
}
set edge [::pq::envelope::crossing $times $enable [expr {$high / 2}] rise]
set ready_at [::pq::envelope::crossing $times $ready [expr {$high / 2}] rise]

# ---------------------------------------------------------------- envelope

set envelope [::pq::envelope::cycles $times $output $frequency 0.0]
set settled [::pq::envelope::settling $envelope $edge $band_db $tail]
set final [dict get $settled final]

puts [format "EN edge at %.2f ns, READY at %.2f ns, final amplitude %.4f V" \
    [expr {$edge * 1e9}] [expr {$ready_at * 1e9}] $final]
puts [format "t_settle_ns = %.2f" [expr {[dict get $settled time] * 1e9}]]
puts [format "ready_error_db = %.3f" [::pq::envelope::error_db $envelope $ready_at $final]]
puts [format "drift_db = %.3f" [expr {-[::pq::envelope::error_db $envelope [expr {$edge + $limit}] $final]}]]
