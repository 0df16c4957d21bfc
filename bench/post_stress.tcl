#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# post_stress.tcl   stress margin of a finished transient run
# ------------------------------------------------------------------------------

# Reads devices.txt (ngspice's expanded listing) and the raw file named on
# the command line from $SIGNOFF_DIR, or from the folder given second.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::stress
package require pq::rawfile
package require pq::files

lassign $argv raw_name folder
if {$raw_name eq ""} {
    puts stderr "usage: post_stress.tcl RAW \[FOLDER\]"
    exit 2
}
set folder [::pq::rawfile::run_folder $folder post_stress.tcl]

set listing_path [file join $folder devices.txt]
if {![file exists $listing_path]} {
    puts stderr "post_stress.tcl: $listing_path is missing"
    exit 1
}
set listing [::pq::files::read_text $listing_path]

set devices [::pq::stress::devices $listing]
set wanted {}
foreach device $devices {
    foreach terminal {drain gate source} {
        set node [dict get $device $terminal]
        if {$node ne "0" && "v($node)" ni $wanted} {
            lappend wanted "v($node)"
        }
    }
}
set raw [::pq::rawfile::read [file join $folder $raw_name] $wanted]
set peaks [::pq::stress::peaks $raw $devices]
set worst [::pq::stress::worst $peaks]

# ---------------------------------------------------------------- report

foreach kind {lv hv} {
    set margin Inf
    foreach peak $peaks {
        if {[string match *_${kind}_* [dict get $peak model]]} {
            set margin [expr {min($margin, [dict get $peak margin])}]
        }
    }
    puts [format "%s devices: smallest margin %.3f V" $kind $margin]
}
puts [format "worst device %s: |Vds| %.3f |Vgs| %.3f |Vgd| %.3f V against %.1f V" \
    [dict get $worst name] [dict get $worst vds] [dict get $worst vgs] \
    [dict get $worst vgd] [dict get $worst rating]]
puts [format "stress_margin_v = %.4f" [dict get $worst margin]]
