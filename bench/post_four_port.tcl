#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_four_port.tcl   mu of a four-port .sp run
# ------------------------------------------------------------------------------

# Arguments: the raw file and a prefix for the figures. Ports are gate+,
# gate-, drain+, drain-.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::rawfile
package require pq::touchstone
package require pq::stability

lassign $argv raw_name prefix
if {$raw_name eq "" || $prefix eq "" || ![info exists env(SIGNOFF_DIR)]} {
    puts stderr "usage: post_four_port.tcl RAW PREFIX, with SIGNOFF_DIR set"
    exit 2
}
set network [::pq::touchstone::from_raw \
    [::pq::rawfile::read [file join $env(SIGNOFF_DIR) $raw_name]] 50.0]
set path [file join $env(SIGNOFF_DIR) [file rootname $raw_name].s4p]
::pq::touchstone::write $path $network "$prefix, ports gate+ gate- drain+ drain-"
set network [::pq::touchstone::read $path]

set first [lindex [dict get $network matrices] 0]
set modes [::pq::stability::mixed_mode $first]
puts [format "%s_dm_at_fmin = %.4f" $prefix [::pq::stability::mu [dict get $modes dd]]]
puts [format "%s_cm_at_fmin = %.4f" $prefix [::pq::stability::mu [dict get $modes cc]]]
set result [::pq::stability::unit_figures $network {0 1 2 3} 0.5e9 10e9 2.44e9]
puts [format "%s_dm_min = %.4f" $prefix [dict get $result dm_min]]
puts [format "%s_cm_min = %.4f" $prefix [dict get $result cm_min]]
