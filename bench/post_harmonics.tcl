#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_harmonics.tcl   second and third harmonic at RFOUT
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::harmonics
package require pq::rawfile

lassign $argv raw_name folder
if {$raw_name eq ""} {
    puts stderr "usage: post_harmonics.tcl RAW \[FOLDER\]"
    exit 2
}
set folder [::pq::rawfile::run_folder $folder post_harmonics.tcl]

# the measured window of bench/psat.sp
set fundamental 2.44e9
set first_cycle 60
set last_cycle  80

set period [expr {1.0 / $fundamental}]
if {[catch {
    set levels [::pq::harmonics::from_raw [file join $folder $raw_name] v(rfout) \
        $fundamental [expr {$first_cycle * $period}] [expr {$last_cycle * $period}] {2 3}]
} message]} {
    puts stderr "post_harmonics.tcl: $message"
    exit 1
}

# ---------------------------------------------------------------- report

puts [format "fundamental at RFOUT: %.4f V peak, cycles %d to %d" \
    [dict get $levels 1] $first_cycle $last_cycle]
puts [format "h2_dbc = %.2f" [dict get $levels 2]]
puts [format "h3_dbc = %.2f" [dict get $levels 3]]
