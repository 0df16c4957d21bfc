# ------------------------------------------------------------------------------
# stress.tcl   peak device voltages against the kit's ratings
# ------------------------------------------------------------------------------

package require pq::rawfile 1.0
package provide pq::stress 1.0

namespace eval ::pq::stress {
    # Maximum |Vds| of the MOS corner libraries, applied to |Vgs| and |Vgd| too
    variable ratings {
        sg13g2_lv_nmos_psp 1.5
        sg13g2_lv_pmos_psp 1.5
        sg13g2_hv_nmos_psp 3.3
        sg13g2_hv_pmos_psp 3.3
    }
    # Two-terminal OSDI elements that carry no rating here
    variable passives {res_rppd res_rsil res_rhigh}
}

# ---------------------------------------------------------------- devices

# MOS instances from ngspice's expanded listing ('listing e'). An OSDI
# device with a model that is neither a rated MOS nor a known passive is an
# error, so that nothing is skipped unseen.
proc ::pq::stress::devices {listing} {
    variable ratings
    variable passives
    set result {}
    foreach line [split $listing "\n"] {
        if {![regexp {^\s*\d+\s*:\s*(n\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set words {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        if {[llength $words] < 2} {
            error "listing line for $name has no model"
        }
        set model [lindex [split [lindex $words end] :] end]
        set nodes [lrange $words 0 end-1]
        if {$model in $passives} {
            continue
        }
        if {![dict exists $ratings $model]} {
            error "device $name has model $model, which has no rating here"
        }
        if {[llength $nodes] != 4} {
            error "device $name has [llength $nodes] terminals, not four"
        }
        lassign $nodes drain gate source bulk
        lappend result [dict create name $name model $model rating [dict get $ratings $model] \
            drain $drain gate $gate source $source]
    }
    if {[llength $result] == 0} {
        error "listing holds no MOS device"
    }
    return $result
}

# ---------------------------------------------------------------- peaks

proc ::pq::stress::node_values {raw node points} {
    if {$node eq "0" || [string equal -nocase $node gnd]} {
        return [lrepeat $points 0.0]
    }
    ::pq::rawfile::vector $raw "v($node)"
}

# Peak |Vds|, |Vgs| and |Vgd| of each device over the whole run, and the
# margin to its rating.
proc ::pq::stress::peaks {raw devices} {
    set points [dict get $raw points]
    set result {}
    foreach device $devices {
        set drain [node_values $raw [dict get $device drain] $points]
        set gate [node_values $raw [dict get $device gate] $points]
        set source [node_values $raw [dict get $device source] $points]
        set vds 0.0
        set vgs 0.0
        set vgd 0.0
        foreach d $drain g $gate s $source {
            set vds [expr {max($vds, abs($d - $s))}]
            set vgs [expr {max($vgs, abs($g - $s))}]
            set vgd [expr {max($vgd, abs($g - $d))}]
        }
        set peak [expr {max($vds, $vgs, $vgd)}]
        lappend result [dict merge $device [dict create vds $vds vgs $vgs vgd $vgd \
            peak $peak margin [expr {[dict get $device rating] - $peak}]]]
    }
    return $result
}

# The device with the smallest margin.
proc ::pq::stress::worst {peaks} {
    if {[llength $peaks] == 0} {
        error "no device peaks to compare"
    }
    set worst [lindex $peaks 0]
    foreach peak [lrange $peaks 1 end] {
        if {[dict get $peak margin] < [dict get $worst margin]} {
            set worst $peak
        }
    }
    return $worst
}
