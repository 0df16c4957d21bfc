# ------------------------------------------------------------------------------
# touchstone.test   Touchstone reading, writing and damaged files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tools]
package require pq::touchstone
package require pq::stability
package require pq::cmath

set cases [file join $here cases]
set scratch [makeDirectory touchstone_scratch]

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------- reading

test read-two-port-order {two-port data is S11 S21 S12 S22} -body {
    set network [::pq::touchstone::read [file join $cases hand_two_port.s2p]]
    set s [lindex [dict get $network matrices] 0]
    list [dict get $network ports] [dict get $network z0] [dict get $network frequencies] \
        [lindex $s 0 1 0] [lindex $s 1 0 0]
} -result {2 50 {1000000000.0 2000000000.0} 0.1 2.0}

test read-magnitude-angle {an angle of 90 degrees is +j} -body {
    set network [::pq::touchstone::read [file join $cases hand_two_port.s2p]]
    lassign [lindex [dict get $network matrices] 1 0 0] re im
    expr {abs($re) < 1e-12 && [close_to $im 0.5]}
} -result 1

test read-mu-end-to-end {mu from the file matches the hand-worked 5/3} -body {
    set network [::pq::touchstone::read [file join $cases hand_two_port.s2p]]
    close_to [::pq::stability::mu [lindex [dict get $network matrices] 0]] [expr {5.0 / 3.0}]
} -result 1

test read-db-format {DB magnitudes} -body {
    set path [spill [file join $scratch db.s1p] "# MHz S DB R 50\n100 -6.0206 180\n"]
    lassign [lindex [dict get [::pq::touchstone::read $path] matrices] 0 0 0] re im
    expr {[close_to $re -0.5 1e-6] && abs($im) < 1e-9}
} -result 1

# ---------------------------------------------------------------- damaged files

test truncated-mid-record {a file cut inside a frequency's record fails} -body {
    set text [slurp [file join $cases hand_two_port.s2p]]
    set cut [string range $text 0 [expr {[string last "0.1 0.0" $text] - 1}]]
    ::pq::touchstone::read [spill [file join $scratch cut.s2p] "[string trimright $cut]\n"]
} -returnCodes error -match glob -result {*cut off*}

test truncated-no-newline {a file whose last line is cut off fails} -body {
    set text [slurp [file join $cases hand_two_port.s2p]]
    ::pq::touchstone::read [spill [file join $scratch cutline.s2p] [string range $text 0 end-4]]
} -returnCodes error -match glob -result {*cut off*}

test truncated-version-two {a version 2 file cut at a record boundary fails} -body {
    set network [::pq::touchstone::read [file join $cases hand_two_port.s2p]]
    set path [file join $scratch whole.s2p]
    ::pq::touchstone::write $path $network
    set lines [split [string trimright [slurp $path] "\n"] "\n"]
    # drop the last frequency and the [End] line
    ::pq::touchstone::read [spill [file join $scratch short.s2p] "[join [lrange $lines 0 end-2] \n]\n"]
} -returnCodes error -match glob -result {*cut off*}

test garbled-number {a word that is not a number fails} -body {
    ::pq::touchstone::read [spill [file join $scratch bad.s1p] "# GHz S RI R 50\n1.0 0.5 x0.2\n"]
} -returnCodes error -match glob -result {*not a number*}

test wrong-port-count {a .s3p name over two-port data fails} -body {
    set text [slurp [file join $cases hand_two_port.s2p]]
    ::pq::touchstone::read [spill [file join $scratch wrong.s3p] $text]
} -returnCodes error -match glob -result {*}

test empty-file {an empty file fails} -body {
    ::pq::touchstone::read [spill [file join $scratch empty.s2p] ""]
} -returnCodes error -match glob -result {*no option line*}

# ---------------------------------------------------------------- writing

test write-read-four-port {a four-port survives writing and reading} -body {
    set matrix {}
    for {set i 0} {$i < 4} {incr i} {
        set row {}
        for {set j 0} {$j < 4} {incr j} {
            lappend row [list [expr {0.1 * $i + 0.01 * $j}] [expr {-0.05 * $j + 0.02 * $i}]]
        }
        lappend matrix $row
    }
    set network [dict create ports 4 z0 50.0 frequencies {5e8 1e9 2e9} \
        matrices [list $matrix $matrix $matrix]]
    set path [file join $scratch four.s4p]
    ::pq::touchstone::write $path $network "four-port round trip"
    set back [::pq::touchstone::read $path]
    expr {[dict get $back frequencies] eq {500000000.0 1000000000.0 2000000000.0}
          && [close_to [lindex [dict get $back matrices] 2 3 1 0] 0.31]
          && [close_to [lindex [dict get $back matrices] 2 1 3 1] -0.13]}
} -result 1

removeDirectory touchstone_scratch
cleanupTests
