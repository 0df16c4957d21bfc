#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# rf_crossing.tcl   a finished run again on the kit's RF MOS model
# ------------------------------------------------------------------------------

# The sign-off runs use the kit's quasi-static MOS model (rfmode 0). This
# takes one finished run of signoff sim, copies its folder, sets rfmode=1 on
# every MOS instance of its cells, and runs the deck and its post scripts
# again beside the original. Nothing here is judged; doc/crossings.rst
# records the figures.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tools]
package require pq::files

proc fail {message} {
    puts stderr "rf_crossing.tcl: $message"
    exit 1
}

if {[llength $argv] != 3} {
    puts stderr "usage: rf_crossing.tcl RUN BENCH CORNER  (RUN as given to signoff sim --out)"
    exit 2
}
lassign $argv run bench corner
set run    [file normalize $run]
set source [file join $run spec $bench $corner]
set target "${source}_rfmode1"
set init   [file join $run spice .spiceinit]
foreach path [list [file join $source run.sp] [file join $source cells.spice] $init] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# ---------------------------------------------------------------- copy

file delete -force $target
file mkdir $target
foreach name {run.sp cells.spice post.log.cmd} {
    if {[file exists [file join $source $name]]} {
        file copy [file join $source $name] [file join $target $name]
    }
}
::pq::files::write_text [file join $target run.sp] [string map [list $source $target] [::pq::files::read_text [file join $target run.sp]]]

# Instances are one line each in the cells that signoff writes.
set changed 0
set lines {}
foreach line [split [::pq::files::read_text [file join $target cells.spice]] "\n"] {
    if {[regexp {^[Xx]\S*\s.*\ssg13_(lv|hv)_(n|p)mos(\s|$)} $line]} {
        if {[regexp {\srfmode=} $line]} {
            fail "an instance already sets rfmode: $line"
        }
        append line " rfmode=1"
        incr changed
    }
    lappend lines $line
}
if {$changed == 0} {
    fail "no MOS instance in [file join $source cells.spice]"
}
::pq::files::write_text [file join $target cells.spice] [join $lines "\n"]
puts "rf_crossing: rfmode=1 on $changed MOS instances in $target"

# ---------------------------------------------------------------- run

# signoff's .spiceinit loads the kit's OSDI models; ngspice reads it from HOME.
set env(HOME) [file join $run spice]
cd $target
if {[catch {exec ngspice -b [file join $target run.sp] > [file join $target run.log] 2>@1 } message]} {
    fail "ngspice failed in $target: $message"
}
set log [::pq::files::read_text [file join $target run.log]]

# The stress measurement knows the ratings of the kit's quasi-static model
# names only, so it refuses these runs; the other figures still print.
set post ""
set post_failed ""
if {[file exists [file join $target post.log.cmd]]} {
    if {![regexp {bash -e -o pipefail -c '([^']*)'} [::pq::files::read_text [file join $target post.log.cmd]] -> command]} {
        fail "unreadable post command in [file join $target post.log.cmd]"
    }
    set env(SIGNOFF_DIR) $target
    cd $root
    if {[catch {exec bash -e -o pipefail -c $command 2>@1} post]} {
        set post_failed $post
        set post ""
    }
    ::pq::files::write_text [file join $target post.log] "$post$post_failed"
}

# ---------------------------------------------------------------- figures

set figures 0
foreach line [split "$log\n$post" "\n"] {
    if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
        puts [format "%-20s %s" $name $value]
        incr figures
    }
}
if {$figures == 0} {
    fail "no figures in $target"
}
puts "rf_crossing: $bench at $corner on the RF MOS model; run folder $target"
if {$post_failed ne ""} {
    fail "post scripts failed, their figures are missing: [lindex [split $post_failed "\n"] 0]"
}
