# ------------------------------------------------------------------------------
# ring.test   ring-down after a kick, on known signals and tanks
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tools]
package require pq::ring
package require pq::rawfile

set scratch [makeDirectory ring_scratch]
set pi [expr {acos(-1.0)}]
set db_per_neper [expr {20.0 / log(10.0)}]

# Decaying sine kicked at 1 ns, sampled every 5 ps to 51 ns: rest at offset
# before the kick, then offset + amplitude * exp(-alpha t) * sin(omega t).
proc kicked {alpha frequency {offset 0.0} {amplitude 0.02}} {
    global pi
    set times {}
    set values {}
    for {set k 0} {$k <= 10200} {incr k} {
        set t [expr {$k * 5e-12}]
        set since [expr {$t - 1e-9}]
        set value $offset
        if {$since > 0} {
            set value [expr {$offset + $amplitude * exp(-$alpha * $since) * sin(2.0 * $pi * $frequency * $since)}]
        }
        lappend times $t
        lappend values $value
    }
    list $times $values
}

# Decay rate in nepers a second for a ratio in dB over 40 ns.
proc rate {db} {
    global db_per_neper
    expr {-$db / ($db_per_neper * 40e-9)}
}

# Runs a tank deck in the scratch folder and returns its decay in dB. The
# deck must echo trapezoidal integration.
proc tank {deck name} {
    global scratch
    set raw [file join $scratch $name.raw]
    file delete -force $raw
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $log"
    }
    if {![regexp -line {^integration: (\S+)} $log -> method]} {
        error "$deck does not echo its integration method"
    }
    set result [::pq::rawfile::read $raw]
    set times [::pq::rawfile::vector $result time]
    set values [::pq::rawfile::vector $result v(tank)]
    list $method [dict get [::pq::ring::decay_db $times $values 1e-9] db]
}

# ---------------------------------------------------------------- known signals

test decay-known {a ring that loses 40 dB in 40 ns reads -40 dB within 0.3 dB} -body {
    lassign [kicked [rate -40] 2.44e9] times values
    set db [dict get [::pq::ring::decay_db $times $values 1e-9] db]
    expr {abs($db + 40.0) < 0.3}
} -result 1

test decay-factor-two {twice the decay rate reads twice the dB} -body {
    lassign [kicked [rate -80] 2.44e9] times values
    set db [dict get [::pq::ring::decay_db $times $values 1e-9] db]
    expr {abs($db + 80.0) < 0.6}
} -result 1

test growth-sign {a ring that grows 6 dB in 40 ns reads +6.75 dB over 5 and 50 ns} -body {
    lassign [kicked [rate 6] 2.44e9] times values
    set db [dict get [::pq::ring::decay_db $times $values 1e-9] db]
    expr {abs($db - 6.75) < 0.2}
} -result 1

test final-value {a DC level under the ring does not change the figure} -body {
    lassign [kicked [rate -40] 8e9] times values
    lassign [kicked [rate -40] 8e9 0.7] times raised
    set plain [::pq::ring::decay_db $times $values 1e-9]
    set offset [::pq::ring::decay_db $times $raised 1e-9]
    list [expr {abs([dict get $offset reference] - 0.7) < 1e-6}] \
        [expr {abs([dict get $offset db] - [dict get $plain db]) < 0.01}]
} -result {1 1}

test deviation-order {the largest deviation is found first or last in the window} -body {
    set times {0 1 2 3 4}
    list [::pq::ring::deviation $times {0.9 0.1 0.2 0.1 0.0} 0 4 0.0] \
        [::pq::ring::deviation $times {0.0 0.1 0.2 0.1 -0.9} 0 4 0.0]
} -result {0.9 0.9}

test mean-uneven {the mean weighs uneven steps by their length} -body {
    ::pq::ring::mean {0 1 1.5 4} {1.0 1.0 3.0 3.0} 0 4
} -result 2.375

# ---------------------------------------------------------------- tanks in ngspice

test tank-2g44 {a 2.44 GHz tank of Q 80 reads -33.29 dB within 1 dB under trapezoidal steps} -body {
    lassign [tank [file join $here cases tank_2g44.sp] tank_2g44] method db
    list $method [expr {abs($db + 33.29) < 1.0}]
} -result {trap 1}

test tank-8g {an 8 GHz tank of Q 200 reads -43.66 dB within 1 dB under trapezoidal steps} -body {
    lassign [tank [file join $here cases tank_8g.sp] tank_8g] method db
    list $method [expr {abs($db + 43.66) < 1.0}]
} -result {trap 1}

test tank-growing {a tank that grows 6 dB in 40 ns reads growth, +6.75 dB within 1 dB} -body {
    lassign [tank [file join $here cases tank_growing.sp] tank_growing] method db
    list $method [expr {$db > 0}] [expr {abs($db - 6.75) < 1.0}]
} -result {trap 1 1}

# The same 8 GHz deck left on Gear: the ring is damped numerically and reads
# far more decay than the tank has, which is why the kick bench overrides it.
test tank-gear {Gear reads the 8 GHz tank at least 20 dB below its envelope} -body {
    set channel [open [file join $here cases tank_8g.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list "option method=trap" "option method=gear" \
        "../../bench/" "[file join $root bench]/"] $text]
    set deck [file join $scratch tank_8g_gear.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [tank $deck tank_8g] method db
    list $method [expr {$db < -43.66 - 20.0}]
} -result {gear 1}

# ---------------------------------------------------------------- bad input

test missing-waveform {an empty waveform fails} -body {
    ::pq::ring::decay_db {} {} 1e-9
} -returnCodes error -match glob -result {*empty*}

test garbled-waveform {a value that is not a number fails} -body {
    ::pq::ring::mean {0 1e-9 2e-9} {0.0 nan? 0.1} 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

test backwards-time {time that runs backwards fails} -body {
    ::pq::ring::mean {0 2e-9 1e-9} {0.0 0.1 0.2} 0 1e-9
} -returnCodes error -match glob -result {*backwards*}

test short-run {a run that ends before the late window fails} -body {
    lassign [kicked [rate -40] 2.44e9] times values
    ::pq::ring::decay_db [lrange $times 0 8000] [lrange $values 0 8000] 1e-9
} -returnCodes error -match glob -result {*does not cover*}

test not-at-rest {a waveform that moves before the kick fails} -body {
    lassign [kicked [rate -40] 2.44e9] times values
    lset values 100 0.01
    ::pq::ring::decay_db $times $values 1e-9
} -returnCodes error -match glob -result {*not at rest*}

test no-response {a waveform that the kick does not move fails} -body {
    lassign [kicked [rate -40] 2.44e9 0.5 0.0] times values
    ::pq::ring::decay_db $times $values 1e-9
} -returnCodes error -match glob -result {*does not move*}

cleanupTests
