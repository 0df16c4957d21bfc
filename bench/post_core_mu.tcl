#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_core_mu.tcl   lowest in-place mu of the output units
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::mu
package require pq::rawfile

set folder [lindex $argv 0]
set folder [::pq::rawfile::run_folder $folder post_core_mu.tcl]

set figures [::pq::mu::measure $folder deg $::pq::mu::outputs $::pq::mu::band]
foreach name $::pq::mu::outputs {
    puts [::pq::mu::line $name deg [dict get $figures $name]]
}

# ---------------------------------------------------------------- figures

set dm [::pq::mu::lowest $figures dm_min]
set cm [::pq::mu::lowest $figures cm_min]
puts [format "dm_min = %.4f" $dm]
puts [format "cm_min = %.4f" $cm]
puts [format "mu_min = %.4f" [expr {min($dm, $cm)}]]
