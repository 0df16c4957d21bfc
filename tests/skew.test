# ------------------------------------------------------------------------------
# skew.test   skewed headers, decks and figures of the skew bench
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench skew_bench.tcl]

set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models

proc header {process {hv ""}} {
    global models
    if {$hv eq ""} {
        set hv $process
    }
    join [list "* slow" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$hv" \
        ".lib $models/cornerRES.lib res_wcs" \
        ".temp 85" \
        ".param vdd=1.08"] "\n"
}

# ---------------------------------------------------------------- headers

test headers-slow {at ss each family in turn moves to ff} -body {
    set headers [::skew::headers [header ss]]
    list [dict keys $headers] \
        [::skew::library_lines [dict get $headers lvff_hvss]] \
        [::skew::library_lines [dict get $headers lvss_hvff]]
} -result [list {lvff_hvss lvss_hvff} \
    [list ".lib $models/cornerMOSlv.lib mos_ff" ".lib $models/cornerMOShv.lib mos_ss"] \
    [list ".lib $models/cornerMOSlv.lib mos_ss" ".lib $models/cornerMOShv.lib mos_ff"]]

test headers-fast {at ff each family in turn moves to ss} -body {
    dict keys [::skew::headers [header ff]]
} -result {lvss_hvff lvff_hvss}

test headers-rest {every other line is kept as it was} -body {
    set original [split [header ss] "\n"]
    set skewed [split [dict get [::skew::headers [header ss]] lvff_hvss] "\n"]
    list [llength $skewed] [lrange $skewed 2 end] [lindex $skewed 0]
} -result [list 6 [lrange [split [header ss] "\n"] 2 end] "* slow"]

test headers-mismatch {a mismatch section keeps its suffix} -body {
    ::skew::library_lines [dict get [::skew::headers [string map {mos_ss mos_ss_mismatch} [header ss]]] lvss_hvff]
} -result [list ".lib $models/cornerMOSlv.lib mos_ss_mismatch" ".lib $models/cornerMOShv.lib mos_ff_mismatch"]

test headers-typical {a typical header has no skew to move to} -body {
    ::skew::headers [header tt]
} -returnCodes error -match glob -result {MOS libraries at lv tt and hv tt*}

test headers-apart {a header already skewed is refused} -body {
    ::skew::headers [header ss ff]
} -returnCodes error -match glob -result {MOS libraries at lv ss and hv ff*}

test headers-missing {a header without the hv library is refused} -body {
    ::skew::headers [join [lsearch -all -inline -not [split [header ss] "\n"] *MOShv*] "\n"]
} -returnCodes error -result {no hv MOS library line}

test headers-twice {two lv library lines are refused} -body {
    ::skew::headers "[header ss]\n.lib $models/cornerMOSlv.lib mos_ff"
} -returnCodes error -result {two lv MOS library lines}

# ---------------------------------------------------------------- decks

test deck-order {title, header, cells, then the bench with ROOT set} -body {
    set text [::skew::deck "psat: title\n.include \$ROOT/design/pq_top.sp\n.end" "* slow\n.temp 85\n" /tmp/cells.spice]
    split $text "\n"
} -result [list "psat: title" "* slow" ".temp 85" ".include /tmp/cells.spice" \
    ".include $::skew::root/design/pq_top.sp" ".end"]

# ---------------------------------------------------------------- figures

test figures-last {the last finite value of each name, trailing words ignored} -body {
    ::skew::figures [join {
        "op: vd_drv 0.76 V"
        "vd_drv_v = 0.7616"
        "pout_dbm = 15.0"
        "pout_dbm = 16.29"
        "pae_pct = nan"
        "out_c = 7.3e-10 from= 1e-08 to= 3e-08"
        "  stress_margin_v = -0.0097"
    } "\n"]
} -result {vd_drv_v 0.7616 pout_dbm 16.29 stress_margin_v -0.0097}

proc skew_figures {vd_drv tap margin pout pae} {
    dict create vd_drv_v $vd_drv tap_error_v $tap stress_margin_v $margin pout_dbm $pout pae_pct $pae
}

test worst-over-skews {each figure is the worst of the two skews} -body {
    set worst [::skew::worst [dict create \
        lvff_hvss [skew_figures 0.899 0.1480 -0.234 16.6 33.5] \
        lvss_hvff [skew_figures 0.615 0.1351 0.014 15.5 29.8]]]
    dict map {name value} $worst {format %.4f $value}
} -result {skew_vd_drv_v 0.1490 skew_stress_margin_v -0.2340 skew_pout_dbm 15.5000 skew_pae_pct 29.8000}

test worst-vreg {the regulator deck's error counts when it is the larger} -body {
    format %.3f [dict get [::skew::worst [dict create lvff_hvss [skew_figures 0.76 0.08 0.1 15 30]]] skew_vd_drv_v]
} -result 0.080

test worst-missing {a skew without a figure is an error} -body {
    ::skew::worst [dict create lvff_hvss [dict remove [skew_figures 0.76 0.01 0.1 15 30] stress_margin_v]]
} -returnCodes error -result {lvff_hvss has no stress_margin_v}

test worst-empty {no skew is an error} -body {
    ::skew::worst {}
} -returnCodes error -result {no skew to judge}

# ---------------------------------------------------------------- logs

test log-errors {errors are found, warnings left out} -body {
    ::skew::log_errors [join {
        "Warning: singular matrix:  check node xtop.xbias.vref_m"
        "tap_error_v = 0.01"
        "Error: no such vector v(xtop.vd_drv)"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    } "\n"]
} -result {{Error: no such vector v(xtop.vd_drv)} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

cleanupTests
