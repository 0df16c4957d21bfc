#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_vswr.tcl   stress margin of each mismatched load
# ------------------------------------------------------------------------------

# Reads devices.txt and vswr.raw from $SIGNOFF_DIR, or from the folder given.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::stress
package require pq::rawfile
package require pq::files

namespace eval ::vswr {
    # bench instance and the phase of its load's reflection, in degrees
    variable phases {xp0 0 xp90 90 xp180 180 xp270 270}
}

# The worst device of each phase, as a dict from phase to peak.
proc ::vswr::worst_by_phase {peaks} {
    variable phases
    set groups [dict create]
    foreach peak $peaks {
        set name [dict get $peak name]
        if {![regexp {^n\.([^.]+)\.} $name -> instance] || ![dict exists $phases $instance]} {
            error "device $name belongs to no load case"
        }
        dict lappend groups [dict get $phases $instance] $peak
    }
    set result [dict create]
    dict for {instance phase} $phases {
        if {![dict exists $groups $phase]} {
            error "no device in $instance"
        }
        dict set result $phase [::pq::stress::worst [dict get $groups $phase]]
    }
    return $result
}

proc ::vswr::main {argv} {
    set folder [::pq::rawfile::run_folder [lindex $argv 0] post_vswr.tcl]
    set listing_path [file join $folder devices.txt]
    if {![file exists $listing_path]} {
        puts stderr "post_vswr.tcl: $listing_path is missing"
        exit 1
    }

    if {[catch {
        set devices [::pq::stress::devices [::pq::files::read_text $listing_path]]
        set wanted {}
        foreach device $devices {
            foreach terminal {drain gate source} {
                set node [dict get $device $terminal]
                if {$node ne "0" && "v($node)" ni $wanted} {
                    lappend wanted "v($node)"
                }
            }
        }
        set raw [::pq::rawfile::read [file join $folder vswr.raw] $wanted]
        set worst [worst_by_phase [::pq::stress::peaks $raw $devices]]
    } message]} {
        puts stderr "post_vswr.tcl: $message"
        exit 1
    }

    # report
    set margin Inf
    dict for {phase peak} $worst {
        puts [format "%3d deg: worst device %s: |Vds| %.3f |Vgs| %.3f |Vgd| %.3f V against %.1f V" \
            $phase [dict get $peak name] [dict get $peak vds] [dict get $peak vgs] \
            [dict get $peak vgd] [dict get $peak rating]]
        set margin [expr {min($margin, [dict get $peak margin])}]
    }
    dict for {phase peak} $worst {
        puts [format "stress_margin_%d_v = %.4f" $phase [dict get $peak margin]]
    }
    puts [format "stress_margin_v = %.4f" $margin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::vswr::main $argv
}
