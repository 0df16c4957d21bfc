#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# all.tcl   runs every test file and sums the cases
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# Listed misses: cases that fail and stay in, each with its reason.
set misses [dict create]
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

set passed 0
set failed 0
set unlisted {}
set failing {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed skipped file_failed]} {
        puts "$name: no summary line, counted as one failure"
        puts $output
        incr failed
        lappend unlisted "$name (crashed)"
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped cases skipped, counted as failures"
        incr failed $skipped
        lappend unlisted "$name (skipped cases)"
    }
    incr passed $file_passed
    incr failed $file_failed
    foreach {- case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failing $case
        if {[dict exists $misses $case]} {
            puts "$name: $case fails, a listed miss ([dict get $misses $case])"
        } else {
            puts "$name: $case FAILED"
            lappend unlisted $case
        }
    }
    puts [format "%-20s %3d passed %3d failed" $name $file_passed $file_failed]
}

set stale {}
dict for {case reason} $misses {
    if {$case ni $failing} {
        lappend stale $case
    }
}
foreach case $stale {
    puts "listed miss $case now passes: take it off tests/misses"
}

puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
