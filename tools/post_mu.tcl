#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_mu.tcl   Edwards mu and MSG of each stage in place
# ------------------------------------------------------------------------------

# The mu bench injects 1 A of AC current at one port at a time (ports 1 to
# 20, four a unit in the order gate+, gate-, drain+, drain-, driver first)
# with and without degeneration, and writes the 20 port voltages of each run.
# A unit's impedance matrix is its block of those columns, with every other
# port open. Its S-parameters to 50 ohm are written as Touchstone and read
# back for the figures.

lappend auto_path [file join [file dirname [file normalize [info script]]]]
package require pq::rawfile
package require pq::touchstone
package require pq::stability
package require pq::cmath

set fmin  0.5e9
set fmax  10e9
set fmsg  2.44e9
set z0    50.0
set units {drv {0 1 2 3} ua1 {4 5 6 7} ua2 {8 9 10 11} ua3 {12 13 14 15} ua4 {16 17 18 19}}

set folder [lindex $argv 0]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "post_mu.tcl: no folder given and SIGNOFF_DIR unset"
        exit 2
    }
    set folder $env(SIGNOFF_DIR)
}

# ---------------------------------------------------------------- unit four-ports

set nodes {xtop.inp xtop.inn xtop.dp xtop.dn}
foreach unit {1 2 3 4} {
    lappend nodes xtop.g${unit}p xtop.g${unit}n xtop.xout.d${unit}p xtop.xout.d${unit}n
}

# Four-port of each unit from the injection runs of one table.
proc unit_networks {run} {
    global units nodes folder z0
    set columns [dict create]
    set frequencies ""
    foreach {unit ports} $units {
        foreach port $ports {
            set raw [::pq::rawfile::read [file join $folder mu_${run}_[expr {$port + 1}].raw]]
            set column {}
            foreach index $ports {
                lappend column [::pq::rawfile::vector $raw v([lindex $nodes $index])]
            }
            dict set columns $port $column
            set these [lmap value [::pq::rawfile::vector $raw frequency] {lindex $value 0}]
            if {$frequencies eq ""} {
                set frequencies $these
            } elseif {$these ne $frequencies} {
                error "mu_${run}_[expr {$port + 1}].raw has other frequencies"
            }
        }
    }
    set result [dict create]
    foreach {unit ports} $units {
        set matrices {}
        for {set p 0} {$p < [llength $frequencies]} {incr p} {
            # z(i, j) = v(i) / 1 A at port j
            set z {}
            for {set i 0} {$i < 4} {incr i} {
                set row {}
                foreach port $ports {
                    lappend row [lindex [dict get $columns $port] $i $p]
                }
                lappend z $row
            }
            lappend matrices [::pq::stability::z_to_s $z $z0]
        }
        dict set result $unit [dict create ports 4 z0 $z0 frequencies $frequencies matrices $matrices]
    }
    return $result
}

set figures [dict create]
foreach {run suffix} {deg "" nodeg _nodeg} {
    dict for {unit four} [unit_networks $run] {
        set path [file join $folder pq_${unit}_$run.s4p]
        ::pq::touchstone::write $path $four \
            "pewter-quad $unit in place, ports gate+ gate- drain+ drain-, [expr {$run eq "deg" ? "with" : "without"}] source degeneration"
        set result [::pq::stability::unit_figures [::pq::touchstone::read $path] {0 1 2 3} $fmin $fmax $fmsg]
        dict set figures $unit$suffix $result
        puts [format "%-4s %-5s mu dm %.3f at %.2f GHz, cm %.3f at %.2f GHz, MSG dm %.2f dB at 2.44 GHz" \
            $unit $run [dict get $result dm_min] [expr {[dict get $result dm_at] / 1e9}] \
            [dict get $result cm_min] [expr {[dict get $result cm_at] / 1e9}] [dict get $result msg_db]]
    }
}

# ---------------------------------------------------------------- figures

proc lowest {figures suffix key} {
    set value Inf
    foreach unit {ua1 ua2 ua3 ua4} {
        set value [expr {min($value, [dict get $figures $unit$suffix $key])}]
    }
    return $value
}

foreach suffix {"" _nodeg} {
    puts [format "drv_dm_min%s = %.4f" $suffix [dict get $figures drv$suffix dm_min]]
    puts [format "drv_cm_min%s = %.4f" $suffix [dict get $figures drv$suffix cm_min]]
    puts [format "drv_msg%s_db = %.3f" $suffix [dict get $figures drv$suffix msg_db]]
    puts [format "out_msg%s_db = %.3f" $suffix [lowest $figures $suffix msg_db]]
}
# Until the core is drawn the output units are simulated from the schematic,
# so both figures come from the same run.
puts [format "out_dm_min = %.4f" [lowest $figures "" dm_min]]
puts [format "out_cm_min = %.4f" [lowest $figures "" cm_min]]
puts [format "out_dm_min_sch = %.4f" [lowest $figures "" dm_min]]
puts [format "out_cm_min_sch = %.4f" [lowest $figures "" cm_min]]
puts [format "out_dm_min_nodeg = %.4f" [lowest $figures _nodeg dm_min]]
puts [format "out_cm_min_nodeg = %.4f" [lowest $figures _nodeg cm_min]]
