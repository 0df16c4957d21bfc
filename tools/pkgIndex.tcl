# ------------------------------------------------------------------------------
# pkgIndex.tcl   package index of the measurement code
# ------------------------------------------------------------------------------

foreach {name file} {
    pq::cmath       cmath.tcl
    pq::touchstone  touchstone.tcl
    pq::stability   stability.tcl
    pq::rawfile     rawfile.tcl
    pq::envelope    envelope.tcl
    pq::harmonics   harmonics.tcl
    pq::stress      stress.tcl
    pq::passivity   passivity.tcl
    pq::fold        ../layout/fold.tcl
    pq::ring        ring.tcl
    pq::mu          mu.tcl
    pq::netlist     netlist.tcl
    pq::cells_spice ../flow/cells_spice.tcl
    pq::files       files.tcl
    pq::fit         ../model/fit.tcl
} {
    package ifneeded $name 1.0 [list source [file join $dir $file]]
}
