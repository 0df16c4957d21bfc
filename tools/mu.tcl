# ------------------------------------------------------------------------------
# mu.tcl   in-place mu of the driver and output units
# ------------------------------------------------------------------------------

# The mu decks inject 1 A of AC current at one port at a time (ports 1 to
# 20, four a unit in the order gate+, gate-, drain+, drain-, driver first)
# and write the 20 port voltages of each run as RUN_PORT.raw. A unit's
# impedance matrix is its block of those columns, with every other port
# open. Its S-parameters to 50 ohm are written as Touchstone and read back
# for the figures.

package require pq::rawfile 1.0
package require pq::touchstone 1.0
package require pq::stability 1.0
package provide pq::mu 1.0

# The decks sweep past 10 GHz for the record, but every figure that a row
# reads is the lowest from 0.5 to 10 GHz, so the band is passed to measure
# by every caller.
namespace eval ::pq::mu {
    variable band  {0.5e9 10e9}
    variable fmsg  2.44e9
    variable z0    50.0
    variable units {drv {0 1 2 3} ua1 {4 5 6 7} ua2 {8 9 10 11} ua3 {12 13 14 15} ua4 {16 17 18 19}}
    variable outputs {ua1 ua2 ua3 ua4}
    # in half mode units 2 and 4 are off and their primaries shorted
    variable half_units {drv ua1 ua3}
    variable nodes {xtop.inp xtop.inn xtop.dp xtop.dn}
    foreach unit {1 2 3 4} {
        lappend nodes xtop.g${unit}p xtop.g${unit}n xtop.xout.d${unit}p xtop.xout.d${unit}n
    }
    unset unit
}

# ---------------------------------------------------------------- networks

# Four-port of each named unit from the injection runs of one table.
proc ::pq::mu::networks {folder run names} {
    variable units
    variable nodes
    variable z0
    set columns [dict create]
    set frequencies ""
    foreach name $names {
        foreach port [dict get $units $name] {
            set file [file join $folder ${run}_[expr {$port + 1}].raw]
            set raw [::pq::rawfile::read $file]
            set column {}
            foreach index [dict get $units $name] {
                lappend column [::pq::rawfile::vector $raw v([lindex $nodes $index])]
            }
            dict set columns $port $column
            set these [lmap value [::pq::rawfile::vector $raw frequency] {lindex $value 0}]
            if {$frequencies eq ""} {
                set frequencies $these
            } elseif {$these ne $frequencies} {
                error "$file has other frequencies"
            }
        }
    }
    set result [dict create]
    foreach name $names {
        set ports [dict get $units $name]
        set matrices {}
        for {set point 0} {$point < [llength $frequencies]} {incr point} {
            # z(i, j) = v(i) / 1 A at port j
            set z {}
            for {set i 0} {$i < 4} {incr i} {
                set row {}
                foreach port $ports {
                    lappend row [lindex [dict get $columns $port] $i $point]
                }
                lappend z $row
            }
            lappend matrices [::pq::stability::z_to_s $z $z0]
        }
        dict set result $name [dict create ports 4 z0 $z0 frequencies $frequencies matrices $matrices]
    }
    return $result
}

# ---------------------------------------------------------------- figures

# Figures of each named unit from one table (run deg or nodeg), from the
# points within band ({low high} in Hz), with its four-port kept as
# pq_UNIT_RUN.s4p beside the raw files. Each unit's figures also hold its
# whole curve (every frequency of the runs).
proc ::pq::mu::measure {folder run names band} {
    variable fmsg
    if {[llength $band] != 2 || ![string is double -strict [lindex $band 0]]
            || ![string is double -strict [lindex $band 1]] || [lindex $band 0] >= [lindex $band 1]} {
        error "band '$band' is not {low high} in Hz"
    }
    lassign $band low high
    set figures [dict create]
    dict for {name four} [networks $folder mu_$run $names] {
        foreach end $band {
            if {[lsearch -exact [lmap frequency [dict get $four frequencies] {
                    expr {abs($frequency - $end) <= 1e-9 * $end}}] 1] < 0} {
                error "mu_$run runs have no point at $end Hz, an end of the band"
            }
        }
        set path [file join $folder pq_${name}_$run.s4p]
        set sources [expr {$run eq "deg" ? "with" : "without"}]
        ::pq::touchstone::write $path $four \
            "pewter-quad $name in place, ports gate+ gate- drain+ drain-, $sources source degeneration"
        set curve [::pq::stability::unit_curve [::pq::touchstone::read $path] {0 1 2 3}]
        dict set figures $name [dict merge \
            [::pq::stability::curve_figures $curve $low $high $fmsg] [dict create curve $curve]]
    }
    return $figures
}

# Table of mu against frequency, one line a point, two columns (dm, cm) a
# unit, from the figures of one run.
proc ::pq::mu::curve_table {figures names heading} {
    set frequencies {}
    foreach name $names {
        set these [lmap point [dict get $figures $name curve] {lindex $point 0}]
        if {$frequencies eq ""} {
            set frequencies $these
        } elseif {$these ne $frequencies} {
            error "$name has other frequencies"
        }
    }
    set lines [list "# $heading" "# frequency_ghz[join [lmap name $names {format " %8s %8s" ${name}_dm ${name}_cm}] ""]"]
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set line [format "%15.6f" [expr {[lindex $frequencies $point] / 1e9}]]
        foreach name $names {
            lassign [lindex [dict get $figures $name curve] $point] - dm cm
            append line [format " %8.4f %8.4f" $dm $cm]
        }
        lappend lines $line
    }
    join $lines "\n"
}

# One line of the table for the log.
proc ::pq::mu::line {name run result} {
    format "%-4s %-5s mu dm %.3f at %.2f GHz, cm %.3f at %.2f GHz, MSG dm %.2f dB at 2.44 GHz" \
        $name $run [dict get $result dm_min] [expr {[dict get $result dm_at] / 1e9}] \
        [dict get $result cm_min] [expr {[dict get $result cm_at] / 1e9}] [dict get $result msg_db]
}

# Lowest value of one figure over the output units, or over the units named.
proc ::pq::mu::lowest {figures key {names {}}} {
    variable outputs
    if {![llength $names]} {
        set names $outputs
    }
    set value Inf
    foreach name $names {
        set value [expr {min($value, [dict get $figures $name $key])}]
    }
    return $value
}
