# ------------------------------------------------------------------------------
# vswr.test   worst device of each mismatched load
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench post_vswr.tcl]

proc peak {name margin} {
    dict create name $name margin $margin
}

set peaks [list \
    [peak n.xp0.xtop.xdrv.xm2.nsg13_lv_nmos 0.20] [peak n.xp0.xtop.xout.xm1.nsg13_hv_nmos 0.50] \
    [peak n.xp90.xtop.xdrv.xm2.nsg13_lv_nmos -0.15] [peak n.xp90.xtop.xout.xm1.nsg13_hv_nmos 0.40] \
    [peak n.xp180.xtop.xdrv.xm2.nsg13_lv_nmos -0.12] \
    [peak n.xp270.xtop.xdrv.xm1.nsg13_lv_nmos 0.30] [peak n.xp270.xtop.xdrv.xm2.nsg13_lv_nmos -0.04]]

# ---------------------------------------------------------------- grouping

test phases-worst {each phase keeps its own worst device} -body {
    dict map {phase worst} [::vswr::worst_by_phase $peaks] {
        list [dict get $worst name] [dict get $worst margin]
    }
} -result {0 {n.xp0.xtop.xdrv.xm2.nsg13_lv_nmos 0.20} 90 {n.xp90.xtop.xdrv.xm2.nsg13_lv_nmos -0.15} 180 {n.xp180.xtop.xdrv.xm2.nsg13_lv_nmos -0.12} 270 {n.xp270.xtop.xdrv.xm2.nsg13_lv_nmos -0.04}}

test phases-stray {a device outside the load cases is an error} -body {
    ::vswr::worst_by_phase [linsert $peaks 0 [peak n.xtop.xdrv.xm2.nsg13_lv_nmos 0.2]]
} -returnCodes error -result {device n.xtop.xdrv.xm2.nsg13_lv_nmos belongs to no load case}

test phases-missing {a load case without devices is an error} -body {
    ::vswr::worst_by_phase [lrange $peaks 0 end-2]
} -returnCodes error -result {no device in xp270}

cleanupTests
