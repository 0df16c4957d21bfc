# ------------------------------------------------------------------------------
# mu.test   unit four-ports from injection runs, and their figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tools]
package require pq::mu
package require pq::stability

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# A non-reciprocal four-port, the same at every frequency, so that a
# transposed impedance matrix shows in the MSG.
set network {
    {{0.30  0.10} {0.05  0.00} {0.10 -0.05} {0.02  0.01}}
    {{0.04  0.00} {0.25 -0.10} {0.01  0.02} {0.12  0.03}}
    {{1.50  0.40} {0.20 -0.10} {0.40  0.20} {0.06  0.00}}
    {{0.10  0.20} {1.30 -0.50} {0.03  0.00} {0.35  0.10}}
}
set frequencies {0.5e9 2.44e9 10e9}
set z [::pq::stability::s_to_z $network 50.0]

# ASCII raw files of the injection runs of one unit: the column of z for
# each of its ports at its own nodes, zero at the other units' nodes.
proc write_runs {folder unit {shift 1.0}} {
    global z frequencies
    set ports [dict get $::pq::mu::units $unit]
    foreach port $ports column {0 1 2 3} {
        set channel [open [file join $folder mu_deg_[expr {$port + 1}].raw] w]
        puts $channel "Title: mu.test\nPlotname: AC Analysis\nFlags: complex"
        puts $channel "No. Variables: 21\nNo. Points: [llength $frequencies]\nVariables:"
        puts $channel "\t0\tfrequency\tfrequency"
        foreach node $::pq::mu::nodes index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {
            puts $channel "\t$index\tv($node)\tvoltage"
        }
        puts $channel "Values:"
        foreach frequency $frequencies point {0 1 2} {
            set frequency [expr {$port == [lindex $ports end] ? $frequency * $shift : $frequency * 1.0}]
            puts $channel " $point\t$frequency,0"
            for {set node 0} {$node < 20} {incr node} {
                set row [lsearch $ports $node]
                set value [expr {$row < 0 ? {0 0} : [lindex $z $row $column]}]
                puts $channel "\t[lindex $value 0],[lindex $value 1]"
            }
        }
        close $channel
    }
}

proc fresh {} {
    set folder [makeDirectory mu_runs]
    foreach old [glob -nocomplain -directory $folder *] {
        file delete $old
    }
    return $folder
}

set expected [::pq::stability::unit_figures \
    [dict create ports 4 z0 50.0 frequencies $frequencies \
        matrices [lrepeat 3 $network]] {0 1 2 3} 0.5e9 10e9 2.44e9]

# ---------------------------------------------------------------- networks

test measure-known-network {a unit's figures are those of the four-port it was built from} -body {
    set folder [fresh]
    write_runs $folder ua2
    set result [dict get [::pq::mu::measure $folder deg ua2] ua2]
    list [close_to [dict get $result dm_min] [dict get $expected dm_min] 1e-6] \
        [close_to [dict get $result cm_min] [dict get $expected cm_min] 1e-6] \
        [close_to [dict get $result msg_db] [dict get $expected msg_db] 1e-6] \
        [file exists [file join $folder pq_ua2_deg.s4p]]
} -result {1 1 1 1}

test measure-missing-run {a missing injection run fails} -body {
    set folder [fresh]
    write_runs $folder ua3
    file delete [file join $folder mu_deg_14.raw]
    ::pq::mu::measure $folder deg ua3
} -returnCodes error -match glob -result {*mu_deg_14.raw: no such raw file}

test measure-other-frequencies {runs on other frequencies fail} -body {
    set folder [fresh]
    write_runs $folder ua1 1.01
    ::pq::mu::measure $folder deg ua1
} -returnCodes error -match glob -result {*mu_deg_8.raw has other frequencies}

# ---------------------------------------------------------------- lowest

test lowest-either-order {the lowest output unit is found wherever it stands} -body {
    set rising  [dict create ua1 {dm_min 1.01} ua2 {dm_min 1.02} ua3 {dm_min 1.03} ua4 {dm_min 1.04}]
    set falling [dict create ua1 {dm_min 1.04} ua2 {dm_min 1.03} ua3 {dm_min 1.02} ua4 {dm_min 1.01}]
    list [::pq::mu::lowest $rising dm_min] [::pq::mu::lowest $falling dm_min]
} -result {1.01 1.01}

test lowest-needs-every-unit {a unit left out of the figures fails} -body {
    ::pq::mu::lowest [dict create ua1 {dm_min 1.0} ua2 {dm_min 1.0} ua3 {dm_min 1.0}] dm_min
} -returnCodes error -match glob -result {*ua4*}

removeDirectory mu_runs
cleanupTests
