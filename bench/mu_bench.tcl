#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# mu_bench.tcl   mu bench on the supplied and the schematic core
# ------------------------------------------------------------------------------

# signoff replaces a plain deck's own copy of a configured cell, so a plain
# deck cannot hold the schematic core once pq_core has a layout. This bench
# runs two decks at each corner instead: bench/mu.sp on the cells that
# signoff supplies, and bench/core_mu.sp on the schematic core renamed
# pq_core_sch, for the rows that name the schematic.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files
package require pq::mu
package require pq::netlist

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "mu_bench.tcl: $message"
    exit 1
}

::pq::files::require_env mu_bench.tcl {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP}
puts "mu at $env(SIGNOFF_CORNER): $env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"

# ---------------------------------------------------------------- decks

# A deck from a bench file: its title line, the lines given, then the rest
# with $ROOT set and the named includes swapped for others.
proc assemble {bench lines swaps} {
    global root
    set body [lassign [split [::pq::files::read_text [file join $root $bench]] "\n"] title]
    set deck [list $title {*}$lines]
    set swapped 0
    foreach line $body {
        set line [string map [list {$ROOT} $root] $line]
        foreach {old new} $swaps {
            if {[string trim $line] eq ".include [string map [list {$ROOT} $root] $old]"} {
                set line ".include $new"
                incr swapped
            }
        }
        lappend deck $line
    }
    if {$swapped != [llength $swaps] / 2} {
        fail "$bench: not every include to swap was found"
    }
    join $deck "\n"
}

set supplied  [file join $env(SIGNOFF_DIR) supplied]
set schematic [file join $env(SIGNOFF_DIR) schematic]
set half      [file join $env(SIGNOFF_DIR) half]
file mkdir $supplied $schematic $half

# The deck's mode, whatever signoff's header sets (make mu HALF=1 sets it):
# the mu rows judge both modes, so both always run.
proc mode_deck {deck mode} {
    set count [regsub -all -line {^\.param half = 0$} $deck ".param half = $mode" deck]
    if {$count != 1} {
        fail "bench/mu.sp: no single .param half = 0 line"
    }
    # The half-mode rows judge the driver and units 1 and 3 with their
    # coils, so that deck drives only their ports and leaves out the sweeps
    # with the sources tied.
    if {$mode} {
        if {![regsub {\nalter rtie1 = 1m\n.*?\nforeach port [^\n]*\n.*?\nend\n} $deck "\n" deck]} {
            fail "bench/mu.sp: no tied-source sweeps to leave out of the half-mode deck"
        }
        set ports [lsort -integer [concat {*}[lmap name $::pq::mu::half_units {dict get $::pq::mu::units $name}]]]
        set ports [lmap port $ports {expr {$port + 1}}]
        if {[regsub -all -line {^foreach port( [0-9]+)+$} $deck "foreach port $ports" deck] != 1} {
            fail "bench/mu.sp: no single port loop for the half-mode deck"
        }
    }
    return $deck
}

# core that signoff supplies
set netlist [::pq::files::read_text $env(SIGNOFF_NETLIST)]
set supplied_header [::pq::netlist::header $netlist pq_core]
if {$supplied_header eq ""} {
    fail "$env(SIGNOFF_NETLIST) defines no pq_core"
}
set deck [assemble bench/mu.sp [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] {}]
::pq::files::write_text [file join $supplied mu.sp] [mode_deck $deck 0]
::pq::files::write_text [file join $half mu.sp] [mode_deck $deck 1]

# schematic core under its own names
lassign [::pq::netlist::rename [::pq::files::read_text [file join $root build/netlist/pq_core.spice]] \
    {pq_core pq_core_sch pq_ua pq_ua_sch}] core count
set schematic_header [::pq::netlist::header $core pq_core_sch]
if {$schematic_header eq "" || [::pq::netlist::header $core pq_ua_sch] eq ""} {
    fail "build/netlist/pq_core.spice: no pq_core or pq_ua to rename"
}
::pq::files::write_text [file join $schematic pq_core_sch.spice] $core
lassign [::pq::netlist::rename [::pq::files::read_text [file join $root design/pq_out.sp]] {pq_core pq_core_sch}] out count
if {$count == 0} {
    fail "design/pq_out.sp: no instance of pq_core"
}
::pq::files::write_text [file join $schematic pq_out_sch.sp] $out
::pq::files::write_text [file join $schematic core_mu.sp] [assemble bench/core_mu.sp \
    [list ".include $env(SIGNOFF_HEADER)" ".include [file join $schematic pq_core_sch.spice]"] \
    [list {$ROOT/design/pq_out.sp} [file join $schematic pq_out_sch.sp]]]

puts "supplied  core: $supplied_header"
puts "schematic core: $schematic_header"

# pq_out instantiates the core by position.
if {[::pq::netlist::ports $supplied_header] ne [::pq::netlist::ports $schematic_header]} {
    fail "the supplied pq_core's ports differ from the schematic's"
}

# ---------------------------------------------------------------- runs

# Each deck runs in a folder of its own, one after the other, on one
# thread. ngspice's batch mode can carry on past a failed analysis, so its
# log is read for errors as well as its exit status.
proc simulate {folder deck} {
    foreach old [glob -nocomplain -directory $folder *.raw *.s4p] {
        file delete $old
    }
    set log [file join $folder [file rootname $deck].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        fail "$folder/$deck: ngspice failed ($message); see $log"
    }
    set errors [regexp -all -inline -nocase -line {^.*(?:\merror\M|aborted|singular matrix|timestep too small).*$} [::pq::files::read_text $log]]
    if {[llength $errors]} {
        fail "$folder/$deck: [lindex $errors 0]; see $log"
    }
}

# The half-mode deck runs beside the other two, so that the bench takes no
# longer than before on a free core.
set log [file join $half mu.log]
foreach old [glob -nocomplain -directory $half *.raw] {
    file delete $old
}
set half_run [open "|sh -c {cd '$half' && exec ngspice -b mu.sp > mu.log 2>&1}" r]
simulate $supplied mu.sp
simulate $schematic core_mu.sp
read $half_run
if {[catch {close $half_run} message]} {
    fail "$half/mu.sp: ngspice failed ($message); see $log"
}
set errors [regexp -all -inline -nocase -line {^.*(?:\merror\M|aborted|singular matrix|timestep too small).*$} [::pq::files::read_text $log]]
if {[llength $errors]} {
    fail "$half/mu.sp: [lindex $errors 0]; see $log"
}

# ---------------------------------------------------------------- measurement

if {[catch {
    set tables [dict create]
    foreach run {deg nodeg} {
        dict set tables $run [::pq::mu::measure $supplied $run [dict keys $::pq::mu::units] $::pq::mu::band]
        dict for {name result} [dict get $tables $run] {
            puts "supplied  [::pq::mu::line $name $run $result]"
        }
    }
    set reference [::pq::mu::measure $schematic deg $::pq::mu::outputs $::pq::mu::band]
    dict for {name result} $reference {
        puts "schematic [::pq::mu::line $name deg $result]"
    }
    set halved [::pq::mu::measure $half deg $::pq::mu::half_units $::pq::mu::band]
    dict for {name result} $halved {
        puts "half mode [::pq::mu::line $name deg $result]"
    }
} message]} {
    fail "measurement: $message"
}

# ---------------------------------------------------------------- records

# mu against frequency of each stage, one table a run, and the mu and MSG
# table that make mu prints.
set names [dict keys $::pq::mu::units]
# signoff marks the extracted core in its netlist's comments.
set view [expr {[regexp -line {^\*.*pq_core, extracted} $netlist] ? "extracted core" : "schematic core"}]
foreach {run sources} {deg "sources on their coils" nodeg "sources tied to VSS"} {
    ::pq::files::write_text [file join $env(SIGNOFF_DIR) mu_curve_$run.txt] "[::pq::mu::curve_table [dict get $tables $run] $names \
        "mu against frequency at $env(SIGNOFF_CORNER), $view, $sources; generated by bench/mu_bench.tcl"]\n"
}
set lines [list \
    "mu and MSG at $env(SIGNOFF_CORNER), $view: lowest mu from 0.5 to 10 GHz, MSG at 2.44 GHz" \
    [format "%-5s %-11s %7s %7s %7s %7s %9s %9s" stage sources "mu dm" "at GHz" "mu cm" "at GHz" "MSG dm" "MSG cm"]]
foreach name $names {
    foreach {run sources} {deg degenerated nodeg tied} {
        set result [dict get $tables $run $name]
        lappend lines [format "%-5s %-11s %7.4f %7.2f %7.4f %7.2f %6.2f dB %6.2f dB" $name $sources \
            [dict get $result dm_min] [expr {[dict get $result dm_at] / 1e9}] \
            [dict get $result cm_min] [expr {[dict get $result cm_at] / 1e9}] \
            [dict get $result msg_db] [dict get $result msg_cm_db]]
    }
}
::pq::files::write_text [file join $env(SIGNOFF_DIR) mu_table.txt] "[join $lines \n]\n"

# ---------------------------------------------------------------- figures

foreach {run suffix} {deg "" nodeg _nodeg} {
    set table [dict get $tables $run]
    puts [format "drv_dm_min%s = %.4f" $suffix [dict get $table drv dm_min]]
    puts [format "drv_cm_min%s = %.4f" $suffix [dict get $table drv cm_min]]
    puts [format "drv_msg%s_db = %.3f" $suffix [dict get $table drv msg_db]]
    puts [format "out_msg%s_db = %.3f" $suffix [::pq::mu::lowest $table msg_db]]
}
set table [dict get $tables deg]
puts [format "out_dm_min = %.4f" [::pq::mu::lowest $table dm_min]]
puts [format "out_cm_min = %.4f" [::pq::mu::lowest $table cm_min]]
puts [format "out_dm_min_sch = %.4f" [::pq::mu::lowest $reference dm_min]]
puts [format "out_cm_min_sch = %.4f" [::pq::mu::lowest $reference cm_min]]
puts [format "half_drv_dm_min = %.4f" [dict get $halved drv dm_min]]
puts [format "half_drv_cm_min = %.4f" [dict get $halved drv cm_min]]
puts [format "half_out_dm_min = %.4f" [::pq::mu::lowest $halved dm_min [lrange $::pq::mu::half_units 1 end]]]
puts [format "half_out_cm_min = %.4f" [::pq::mu::lowest $halved cm_min [lrange $::pq::mu::half_units 1 end]]]
set table [dict get $tables nodeg]
puts [format "out_dm_min_nodeg = %.4f" [::pq::mu::lowest $table dm_min]]
puts [format "out_cm_min_nodeg = %.4f" [::pq::mu::lowest $table cm_min]]
