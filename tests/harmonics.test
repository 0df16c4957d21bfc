# ------------------------------------------------------------------------------
# harmonics.test   harmonic levels of a known waveform
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tools]
package require pq::harmonics

set fundamental 2.44e9
set period [expr {1.0 / $fundamental}]
set from [expr {60 * $period}]
set to   [expr {80 * $period}]
set pi   [expr {acos(-1.0)}]

# A 1.86 V carrier with its second and third harmonics at the given levels
# (dBc) and odd phases, 90 cycles long. The time steps run from 0.5 to 1 of
# period / 100 in a fixed pattern, as a transient's do.
proc waveform {h2_dbc h3_dbc} {
    global fundamental period pi
    set a1 1.86
    set a2 [expr {$a1 * pow(10.0, $h2_dbc / 20.0)}]
    set a3 [expr {$a1 * pow(10.0, $h3_dbc / 20.0)}]
    set omega [expr {2.0 * $pi * $fundamental}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= 90 * $period} {
        lappend times $t
        lappend values [expr {$a1 * sin($omega * $t + 0.4) + $a2 * sin(2 * $omega * $t - 1.1) \
                              + $a3 * cos(3 * $omega * $t + 2.3) + 0.05}]
        set t [expr {$t + $period / 100.0 * (0.5 + 0.5 * (($k * 7) % 11) / 10.0)}]
        incr k
    }
    list $times $values
}

proc levels_of {h2_dbc h3_dbc} {
    global fundamental from to
    lassign [waveform $h2_dbc $h3_dbc] times values
    ::pq::harmonics::levels $times $values $fundamental $from $to {2 3}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ASCII raw file of one transient node.
proc write_raw {path times values {node v(rfout)}} {
    set channel [open $path w]
    puts $channel "Title: harmonics.test\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: 2\nNo. Points: [llength $times]\nVariables:"
    puts $channel "\t0\ttime\ttime\n\t1\t$node\tvoltage\nValues:"
    set point 0
    foreach time $times value $values {
        puts $channel " $point\t$time\n\t$value"
        incr point
    }
    close $channel
}

set folder [makeDirectory harmonics_runs]

# ---------------------------------------------------------------- known answers

test levels-known {known harmonic levels read within 0.1 dB} -body {
    set levels [levels_of -50.0 -42.0]
    list [near [dict get $levels 1] 1.86 1e-3] \
        [near [dict get $levels 2] -50.0 0.1] [near [dict get $levels 3] -42.0 0.1]
} -result {1 1 1}

test levels-factor-of-two {twice the second harmonic reads 6.02 dB higher, the third unmoved} -body {
    set single [levels_of -50.0 -42.0]
    set double [levels_of [expr {-50.0 + 20.0 * log10(2.0)}] -42.0]
    list [near [expr {[dict get $double 2] - [dict get $single 2]}] 6.02 0.1] \
        [near [dict get $double 3] [dict get $single 3] 0.01]
} -result {1 1}

test levels-not-swapped {unequal second and third harmonics in both orders} -body {
    set first [levels_of -55.0 -41.0]
    set second [levels_of -41.0 -55.0]
    list [near [dict get $first 2] -55.0 0.1] [near [dict get $first 3] -41.0 0.1] \
        [near [dict get $second 2] -41.0 0.1] [near [dict get $second 3] -55.0 0.1]
} -result {1 1 1 1}

test levels-from-raw {a raw file gives the levels of its waveform} -body {
    lassign [waveform -48.0 -40.0] times values
    write_raw [file join $folder psat.raw] $times $values
    set levels [::pq::harmonics::from_raw [file join $folder psat.raw] v(rfout) \
        $fundamental $from $to {2 3}]
    list [near [dict get $levels 2] -48.0 0.1] [near [dict get $levels 3] -40.0 0.1]
} -result {1 1}

# ---------------------------------------------------------------- bad inputs

test raw-missing {a missing raw file fails} -body {
    ::pq::harmonics::from_raw [file join $folder none.raw] v(rfout) $fundamental $from $to {2 3}
} -returnCodes error -match glob -result {*no such raw file}

test raw-garbled {a raw file cut off in its data fails} -body {
    lassign [waveform -48.0 -40.0] times values
    write_raw [file join $folder cut.raw] $times $values
    set channel [open [file join $folder cut.raw] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder cut.raw] w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    ::pq::harmonics::from_raw [file join $folder cut.raw] v(rfout) $fundamental $from $to {2 3}
} -returnCodes error -match glob -result {*data is cut off}

test raw-no-node {a raw file without the node fails} -body {
    lassign [waveform -48.0 -40.0] times values
    write_raw [file join $folder other.raw] $times $values v(rfin)
    ::pq::harmonics::from_raw [file join $folder other.raw] v(rfout) $fundamental $from $to {2 3}
} -returnCodes error -match glob -result {*no vector 'v(rfout)'*}

test window-outside {a window past the end of the waveform fails} -body {
    lassign [waveform -48.0 -40.0] times values
    ::pq::harmonics::levels $times $values $fundamental $from [expr {100 * $period}] {2 3}
} -returnCodes error -match glob -result {*outside the waveform}

test order-bad {a harmonic order below 2 fails} -body {
    lassign [waveform -48.0 -40.0] times values
    ::pq::harmonics::levels $times $values $fundamental $from $to {1 3}
} -returnCodes error -match glob -result {*order '1'*}

removeDirectory harmonics_runs
cleanupTests
