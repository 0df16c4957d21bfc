#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# print_layout.tcl   summary of the core's sign-off for make layout
# ------------------------------------------------------------------------------

package require json
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files

proc fail {message} {
    puts stderr "print_layout.tcl: $message"
    exit 1
}

set report_path [lindex $argv 0]
if {$report_path eq ""} {
    puts stderr "usage: print_layout.tcl REPORT.json"
    exit 2
}
if {![file exists $report_path]} {
    fail "$report_path is missing"
}
if {[catch {::json::json2dict [::pq::files::read_text $report_path]} report]} {
    fail "$report_path: $report"
}
set folder [file dirname $report_path]

proc check {name} {
    global report report_path
    if {![dict exists $report checks $name status]} {
        fail "$report_path has no $name check"
    }
    dict get $report checks $name
}

# ---------------------------------------------------------------- drc

# KLayout's report databases hold one item a marker.
set markers 0
set databases [glob -nocomplain -directory [file join $folder drc] *.lyrdb]
if {![llength $databases]} {
    fail "no DRC report under [file join $folder drc]"
}
foreach database $databases {
    incr markers [regexp -all {<item>} [::pq::files::read_text $database]]
}
set drc [check drc]
puts [format "DRC: %s, %d markers in %d reports" [dict get $drc status] $markers [llength $databases]]

# ---------------------------------------------------------------- lvs

foreach item [dict get [check lvs] items] {
    puts "LVS: [dict get $item name] [dict get $item status], [dict get $item text]"
}

# ---------------------------------------------------------------- core_mu

set values [file join $folder spec values.csv]
if {![file exists $values]} {
    fail "$values is missing"
}
set found 0
foreach line [lrange [split [string trim [::pq::files::read_text $values]] "\n"] 1 end] {
    lassign [split $line ,] row corner value - netlist
    if {$row eq "core_mu"} {
        puts [format "core_mu at %-5s %s (at least 1.05, %s)" $corner $value $netlist]
        incr found
    }
}
if {$found != 4} {
    fail "$values holds core_mu at $found corners where four are expected"
}

# ---------------------------------------------------------------- verdict

foreach item [dict get [check faults] items] {
    puts "fault: [dict get $item name] [dict get $item status], [dict get $item text]"
}
if {[dict exists $report figures pq_core.area_um2]} {
    puts [format "core area %.0f um2" [dict get $report figures pq_core.area_um2]]
}
puts "signoff verdict: [dict get $report verdict]; report $report_path"
