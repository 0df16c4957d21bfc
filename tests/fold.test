# ------------------------------------------------------------------------------
# fold.test   folding extracted fingers into schematic instances
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tools]
package require pq::fold

proc case_file {name} {
    global here
    return [::pq::fold::slurp [file join $here cases $name]]
}

proc device_lines {netlist} {
    return [lsearch -all -inline -regexp [split $netlist "\n"] {^X}]
}

proc capacitor_lines {netlist} {
    return [lsearch -all -inline -regexp [split $netlist "\n"] {^C}]
}

# ---------------------------------------------------------------- folding

test fold-three-fingers {three fingers in both orientations fold to the schematic's instance} -body {
    lassign [::pq::fold::fold [case_file fold_extracted.spice] [case_file fold_schematic.spice]] netlist
    device_lines $netlist
} -result {{XA_XM1 D G S VSS sg13_hv_nmos w=15u l=0.45u ng=3 m=1 ad=3.6e-12 as=2.85e-12 pd=2.144e-05 ps=1.614e-05 pre_layout=0}}

test fold-copies {the junctions of m copies are given a copy} -body {
    lassign [::pq::fold::fold [case_file fold_extracted.spice] [case_file fold_copies.spice]] netlist
    device_lines $netlist
} -result {{XM1 D G S VSS sg13_hv_nmos w=5u l=0.45u ng=1 m=3 ad=1.2e-12 as=9.5e-13 pd=7.14667e-06 ps=5.38e-06 pre_layout=0}}

test fold-keeps-capacitors {every extracted capacitor stays, between the same nets} -body {
    lassign [::pq::fold::fold [case_file fold_extracted.spice] [case_file fold_schematic.spice]] netlist summary
    list [capacitor_lines $netlist] [format %.4g [dict get $summary capacitance]]
} -result {{{Cw0 D G 2.5e-15} {Cw1 S VSS 1.25e-14}} 1.5e-14}

test fold-ports {the subcircuit line and its port order are the extraction's} -body {
    lassign [::pq::fold::fold [case_file fold_extracted.spice] [case_file fold_schematic.spice]] netlist
    lrange [split $netlist "\n"] 0 0
} -result {{.subckt pair G D S VSS}}

# ---------------------------------------------------------------- faults stay visible

test fold-open-finger {a finger on its own gate net leaves the whole device unfolded} -body {
    lassign [::pq::fold::fold [case_file fold_open_finger.spice] [case_file fold_schematic.spice]] netlist summary
    list [llength [device_lines $netlist]] [dict get $summary devices] [dict get $summary unfolded]
} -result {3 0 3}

# ---------------------------------------------------------------- bad input

test fold-garbled-area {an unreadable junction area fails} -body {
    ::pq::fold::fold [case_file fold_garbled.spice] [case_file fold_schematic.spice]
} -returnCodes error -result {fold: cannot read the value '0.9.5p'}

test fold-missing-area {a finger without its pd fails} -body {
    ::pq::fold::fold [case_file fold_no_area.spice] [case_file fold_schematic.spice]
} -returnCodes error -result {fold: X1 has no pd}

test fold-value {SPICE suffixes} -body {
    lmap text {0.45u 2.5e-15 1meg 60U} {format %.6g [::pq::fold::value $text]}
} -result {4.5e-07 2.5e-15 1e+06 6e-05}

cleanupTests
