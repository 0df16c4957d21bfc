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
# each of its ports at its own nodes, zero at the other units' nodes. The
# impedance matrix may be given a frequency, as a list of {frequency z}.
proc write_runs {folder unit {shift 1.0} {points ""}} {
    global z frequencies
    if {$points eq ""} {
        foreach frequency $frequencies {
            lappend points [list $frequency $z]
        }
    }
    set ports [dict get $::pq::mu::units $unit]
    foreach port $ports column {0 1 2 3} {
        set channel [open [file join $folder mu_deg_[expr {$port + 1}].raw] w]
        puts $channel "Title: mu.test\nPlotname: AC Analysis\nFlags: complex"
        puts $channel "No. Variables: 21\nNo. Points: [llength $points]\nVariables:"
        puts $channel "\t0\tfrequency\tfrequency"
        foreach node $::pq::mu::nodes index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {
            puts $channel "\t$index\tv($node)\tvoltage"
        }
        puts $channel "Values:"
        set index 0
        foreach point $points {
            lassign $point frequency matrix
            set frequency [expr {$port == [lindex $ports end] ? $frequency * $shift : $frequency * 1.0}]
            puts $channel " $index\t$frequency,0"
            for {set node 0} {$node < 20} {incr node} {
                set row [lsearch $ports $node]
                set value [expr {$row < 0 ? {0 0} : [lindex $matrix $row $column]}]
                puts $channel "\t[lindex $value 0],[lindex $value 1]"
            }
            incr index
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
    set result [dict get [::pq::mu::measure $folder deg ua2 $::pq::mu::band] ua2]
    list [close_to [dict get $result dm_min] [dict get $expected dm_min] 1e-6] \
        [close_to [dict get $result cm_min] [dict get $expected cm_min] 1e-6] \
        [close_to [dict get $result msg_db] [dict get $expected msg_db] 1e-6] \
        [file exists [file join $folder pq_ua2_deg.s4p]]
} -result {1 1 1 1}

test measure-missing-run {a missing injection run fails} -body {
    set folder [fresh]
    write_runs $folder ua3
    file delete [file join $folder mu_deg_14.raw]
    ::pq::mu::measure $folder deg ua3 $::pq::mu::band
} -returnCodes error -match glob -result {*mu_deg_14.raw: no such raw file}

test measure-other-frequencies {runs on other frequencies fail} -body {
    set folder [fresh]
    write_runs $folder ua1 1.01
    ::pq::mu::measure $folder deg ua1 $::pq::mu::band
} -returnCodes error -match glob -result {*mu_deg_8.raw has other frequencies}

# ---------------------------------------------------------------- band

# A second four-port with more gain from the gates back to the drains, so
# that its mu is lower in both modes than the first one's.
set dip_network $network
lset dip_network 0 2 {0.45 0.20}
lset dip_network 1 3 {0.40 -0.25}
set dip_z [::pq::stability::s_to_z $dip_network 50.0]
set dip [::pq::stability::unit_figures \
    [dict create ports 4 z0 50.0 frequencies {1e9 2e9} matrices [list $dip_network $dip_network]] \
    {0 1 2 3} 0.5e9 10e9 2.44e9]

# The sweep of the mu deck, 261 points from 0.5 to 10 GHz and on at the
# same step to 30.2 GHz, with the dip at the one point given.
proc sweep_with_dip {dip_at} {
    global z dip_z
    set points {}
    for {set k 0} {$k <= 356} {incr k} {
        set frequency [expr {0.5e9 * pow(20.0, $k / 260.0)}]
        lappend points [list $frequency [expr {$k == $dip_at ? $dip_z : $z}]]
    }
    return $points
}

test band-dip-lower {the dip's four-port has the lower mu in both modes} -body {
    list [expr {[dict get $dip dm_min] < [dict get $expected dm_min] - 0.01}] \
        [expr {[dict get $dip cm_min] < [dict get $expected cm_min] - 0.01}]
} -result {1 1}

test band-dip-above {a dip at 10.12 GHz, the first point above 10 GHz, does not count} -body {
    set folder [fresh]
    write_runs $folder ua4 1.0 [sweep_with_dip 261]
    set result [dict get [::pq::mu::measure $folder deg ua4 $::pq::mu::band] ua4]
    list [close_to [dict get $result dm_min] [dict get $expected dm_min] 1e-6] \
        [close_to [dict get $result cm_min] [dict get $expected cm_min] 1e-6] \
        [dict get $result points] [llength [dict get $result curve]]
} -result {1 1 261 357}

test band-dip-below {a dip at 9.89 GHz, just below 10 GHz, counts} -body {
    set folder [fresh]
    write_runs $folder ua4 1.0 [sweep_with_dip 259]
    set result [dict get [::pq::mu::measure $folder deg ua4 $::pq::mu::band] ua4]
    list [close_to [dict get $result dm_min] [dict get $dip dm_min] 1e-6] \
        [close_to [dict get $result cm_min] [dict get $dip cm_min] 1e-6] \
        [format %.3f [expr {[dict get $result dm_at] / 1e9}]]
} -result {1 1 9.885}

test band-dip-at-end {a dip at 10 GHz, the band's end, counts} -body {
    set folder [fresh]
    write_runs $folder ua4 1.0 [sweep_with_dip 260]
    set result [dict get [::pq::mu::measure $folder deg ua4 $::pq::mu::band] ua4]
    list [close_to [dict get $result dm_min] [dict get $dip dm_min] 1e-6] \
        [format %.3f [expr {[dict get $result dm_at] / 1e9}]]
} -result {1 10.000}

test band-end-missing {a sweep with no point at 10 GHz fails} -body {
    set folder [fresh]
    set points {}
    for {set k 0} {$k <= 355} {incr k} {
        lappend points [list [expr {0.5e9 * pow(60.0, $k / 355.0)}] $z]
    }
    write_runs $folder ua4 1.0 $points
    ::pq::mu::measure $folder deg ua4 $::pq::mu::band
} -returnCodes error -match glob -result {*no point at 10e9 Hz*}

test band-bad {a band that is not {low high} fails} -body {
    set folder [fresh]
    write_runs $folder ua2
    ::pq::mu::measure $folder deg ua2 {10e9 0.5e9}
} -returnCodes error -match glob -result {*band '10e9 0.5e9'*}

test curve-table {the curve table has a line a frequency and two columns a unit} -body {
    set folder [fresh]
    write_runs $folder ua4 1.0 [sweep_with_dip 300]
    set figures [::pq::mu::measure $folder deg ua4 $::pq::mu::band]
    set lines [split [::pq::mu::curve_table $figures ua4 test] "\n"]
    set dip_line [lindex $lines [expr {2 + 300}]]
    list [llength $lines] [lindex $lines 1] [llength $dip_line] \
        [close_to [lindex $dip_line 1] [dict get $dip dm_min] 1e-3]
} -result {359 {# frequency_ghz   ua4_dm   ua4_cm} 3 1}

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
