#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# wake_bench.tcl   wake-up runs of wake.sp in full and half mode
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files

set root [file dirname [file dirname [file normalize [info script]]]]

# The half-mode wake-up is judged at slow, where the tuning switches' bias
# settles slowest. It runs beside the full-mode run, so that it does not
# wait for the end of signoff's queue and lengthen CI by a whole wake run.
set half_corners {slow}

proc fail {message} {
    puts stderr "wake_bench.tcl: $message"
    exit 1
}

::pq::files::require_env wake_bench.tcl {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
set corner $env(SIGNOFF_CORNER)
set asked [expr {[info exists env(SIGNOFF_HALF)] && $env(SIGNOFF_HALF) ne "" ? $env(SIGNOFF_HALF) : 0}]
if {$asked ni {0 1 0.0 1.0}} {
    fail "half = $asked; take 0 or 1"
}

# ---------------------------------------------------------------- runs

# make wake HALF=1 asks for the half mode alone, unprefixed.
if {$asked} {
    set runs {{. 1 ""}}
} elseif {$corner in $half_corners} {
    set runs {{. 0 ""} {half 1 half_}}
} else {
    set runs {{. 0 ""}}
}

# ngspice reads the co-simulator's path in lower case, so each run takes a
# copy of the sequencer under a lower-case name in its own folder.
set sequencer [file join $root build seq pq_seq]
if {![file isfile $sequencer]} {
    fail "$sequencer is missing; run make build"
}

proc assemble {half} {
    global root env
    set body [lassign [split [::pq::files::read_text [file join $root bench/wake.sp]] "\n"] title]
    set deck [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set found 0
    set cosim 0
    foreach line $body {
        if {[regexp {^\.param\s+half\s*=} $line]} {
            set line ".param half    = $half"
            incr found
        }
        incr cosim [regsub {sim_args = \["\$ROOT/build/seq/pq_seq"\]} $line {sim_args = ["./pq_seq"]} line]
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    if {$found != 1} {
        fail "bench/wake.sp: no single .param half line"
    }
    if {$cosim != 1} {
        fail "bench/wake.sp: no single d_cosim line naming \$ROOT/build/seq/pq_seq"
    }
    join $deck "\n"
}

set running 0
set failures {}

proc finish {folder channel} {
    global running failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$folder: $message; see [file join $folder run.log]"
    }
    incr running -1
}

foreach run $runs {
    lassign $run name half prefix
    set folder [file normalize [file join $env(SIGNOFF_DIR) $name]]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder wake.raw run.log post.log wake_envelope.txt] {
        file delete $old
    }
    ::pq::files::write_text [file join $folder run.sp] [assemble $half]
    file copy -force $sequencer [file join $folder pq_seq]
    set command "ngspice -b run.sp > run.log 2>&1 && tclsh [file join $root bench/post_wake.tcl] . > post.log 2>&1"
    set channel [open "|sh -c {cd '$folder' && $command}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $folder $channel]
    incr running
}
while {$running > 0} {
    vwait running
}
if {[llength $failures]} {
    fail [join $failures "\n"]
}

# ---------------------------------------------------------------- figures

foreach run $runs {
    lassign $run name half prefix
    set folder [file join $env(SIGNOFF_DIR) $name]
    set text "[::pq::files::read_text [file join $folder run.log]]\n[::pq::files::read_text [file join $folder post.log]]"
    set errors [regexp -all -inline -nocase -line {^.*(?:\merror\M|aborted|timestep too small).*$} $text]
    if {[llength $errors]} {
        fail "$folder: [lindex $errors 0]"
    }
    set count 0
    foreach {line figure value} [regexp -all -inline -line {^([a-z_0-9]+) = (\S+)$} $text] {
        puts "$prefix$figure = $value"
        incr count
    }
    if {$count == 0} {
        fail "$folder printed no figures"
    }
}
