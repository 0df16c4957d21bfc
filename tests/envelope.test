# ------------------------------------------------------------------------------
# envelope.test   carrier envelope, settling time and edges
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tools]
package require pq::envelope

set frequency 2.44e9
set pi [expr {acos(-1.0)}]

# Carrier of peak amplitude 0.8 V switched on at 124 ns with a 30 ns time
# constant, 40 samples a cycle, 400 ns long. Within 0.5 dB needs
# exp(-x / tau) <= 1 - 10^(-0.5/20) = 0.05590, so x = 2.884 tau = 86.53 ns
# and the envelope settles 210.53 ns after t = 0.
proc carrier {tau {start 124e-9} {amplitude 0.8} {stop 400e-9}} {
    global frequency pi
    set step [expr {1.0 / $frequency / 40.0}]
    set times {}
    set values {}
    for {set k 0} {$k * $step <= $stop} {incr k} {
        set t [expr {$k * $step}]
        set envelope [expr {$t < $start ? 0.0 : $amplitude * (1.0 - exp(-($t - $start) / $tau))}]
        lappend times $t
        lappend values [expr {$envelope * sin(2.0 * $pi * $frequency * $t + 0.3)}]
    }
    list $times $values
}

# Enable pulse rising at 1 ns and falling at 300 ns, 1 ns edges, 1.2 V.
proc enable {} {
    set times {0 1e-9 2e-9 300e-9 301e-9 400e-9}
    set values {0 0 1.2 1.2 0 0}
    list $times $values
}

# ---------------------------------------------------------------- envelope

test amplitude-known {a steady sine gives its peak amplitude} -body {
    lassign [carrier 1e-12 0.0 1.3 20e-9] times values
    set envelope [::pq::envelope::cycles $times $values $frequency 1e-9]
    set worst 0.0
    foreach point $envelope {
        set worst [expr {max($worst, abs([lindex $point 1] - 1.3))}]
    }
    expr {$worst < 1e-3}
} -result 1

# ---------------------------------------------------------------- settling

test settling-known {settling time from the rising edge, within 1 ns of 209.53 ns} -body {
    lassign [carrier 30e-9] times values
    lassign [enable] edge_times edge_values
    set edge [::pq::envelope::crossing $edge_times $edge_values 0.6 rise]
    set envelope [::pq::envelope::cycles $times $values $frequency 0.0]
    set result [::pq::envelope::settling $envelope $edge 0.5 50]
    expr {abs([dict get $result time] - 209.53e-9) < 1e-9}
} -result 1

test settling-factor-two {twice the time constant moves the figure by 86 ns} -body {
    lassign [carrier 60e-9] times values
    set envelope [::pq::envelope::cycles $times $values $frequency 0.0]
    set result [::pq::envelope::settling $envelope 1.5e-9 0.5 50]
    expr {[dict get $result time] > 280e-9}
} -result 1

test edge-direction {the falling edge is not taken for the rising one} -body {
    lassign [enable] edge_times edge_values
    set rise [::pq::envelope::crossing $edge_times $edge_values 0.6 rise]
    set fall [::pq::envelope::crossing $edge_times $edge_values 0.6 fall]
    expr {abs($rise - 1.5e-9) < 1e-15 && abs($fall - 300.5e-9) < 1e-15}
} -result 1

test ready-error {error at a time before settling is negative} -body {
    lassign [carrier 30e-9] times values
    set envelope [::pq::envelope::cycles $times $values $frequency 0.0]
    set final [dict get [::pq::envelope::settling $envelope 0.0 0.5 50] final]
    # 1 - exp(-1) of final at one time constant: -3.99 dB
    expr {abs([::pq::envelope::error_db $envelope 154e-9 $final] + 3.99) < 0.1}
} -result 1

# ---------------------------------------------------------------- bad input

test missing-waveform {an empty waveform fails} -body {
    ::pq::envelope::cycles {} {} $frequency 0.0
} -returnCodes error -match glob -result {*empty*}

test garbled-waveform {a value that is not a number fails} -body {
    ::pq::envelope::cycles {0 1e-10 2e-10} {0.0 nan? 0.1} $frequency 0.0
} -returnCodes error -match glob -result {*not a number*}

test never-settles {an envelope that keeps changing fails} -body {
    set envelope {}
    for {set k 0} {$k < 200} {incr k} {
        lappend envelope [list [expr {$k * 1e-9}] [expr {1.0 + 0.5 * ($k % 2)}]]
    }
    ::pq::envelope::settling $envelope 0.0 0.5 50
} -returnCodes error -match glob -result {*does not settle*}

test no-edge {a flat enable has no edge} -body {
    ::pq::envelope::crossing {0 1e-9} {0 0} 0.6 rise
} -returnCodes error -result {no rise through 0.6}

cleanupTests
