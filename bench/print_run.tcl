#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# print_run.tcl   summary of a make mu or make pout run
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "print_run.tcl: $message"
    exit 1
}

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files

proc slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    ::pq::files::read_text $path
}

lassign $argv bench folder
if {$bench ni {mu pout} || $folder eq ""} {
    puts stderr "usage: print_run.tcl mu|pout FOLDER"
    exit 2
}

# One run of signoff sim holds one corner in a folder of its own.
set points [glob -nocomplain -type d -directory $folder *]
if {[llength $points] != 1} {
    fail "$folder holds [llength $points] runs where one is expected"
}
set point [lindex $points 0]
set corner [file tail $point]

# ---------------------------------------------------------------- mu

if {$bench eq "mu"} {
    foreach run {deg nodeg} {
        slurp [file join $point mu_curve_$run.txt]
    }
    puts -nonewline [slurp [file join $point mu_table.txt]]
    puts "mu against frequency to 30 GHz: [file join $point mu_curve_deg.txt] and mu_curve_nodeg.txt"
    exit 0
}

# ---------------------------------------------------------------- pout

set figures [dict create]
foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp [file join $point run.log]]] {
    dict set figures $name $value
}
foreach name {psat_dbm p1db_dbm pae_max_pct gain_small_db} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "[file join $point run.log] prints no $name"
    }
}

set rows {}
foreach line [split [slurp [file join $point pout_sweep.txt]] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [lindex $words 0] eq "pin_dbm"} {
        continue
    }
    if {[llength $words] != 5 || [lsearch -not -exact [lmap word $words {string is double -strict $word}] 1] >= 0} {
        fail "pout_sweep.txt: bad line '$line'"
    }
    lappend rows $words
}
if {[llength $rows] != 34} {
    fail "pout_sweep.txt holds [llength $rows] steps where 34 are expected"
}

puts "pout at $corner: available input power from -30 to +3 dBm at 2.44 GHz"
puts [format "  Psat                %7.2f dBm" [dict get $figures psat_dbm]]
puts [format "  P1dB, output        %7.2f dBm" [dict get $figures p1db_dbm]]
puts [format "  largest PAE         %7.2f %%" [dict get $figures pae_max_pct]]
puts [format "  small-signal gain   %7.2f dB" [dict get $figures gain_small_db]]
puts [format "%9s %9s %8s %7s %9s" "Pin dBm" "Pout dBm" "gain dB" "PAE %" "IDD mA"]
foreach row $rows {
    lassign $row pin pout gain pae idd
    puts [format "%9.1f %9.2f %8.2f %7.2f %9.2f" $pin $pout $gain $pae $idd]
}
