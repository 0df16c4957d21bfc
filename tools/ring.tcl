# ------------------------------------------------------------------------------
# ring.tcl   ring-down of a waveform after a kick
# ------------------------------------------------------------------------------

package provide pq::ring 1.0
package require pq::rawfile

namespace eval ::pq::ring {}

# ---------------------------------------------------------------- input

proc ::pq::ring::check {times values} {
    ::pq::rawfile::check_waveform $times $values
}

proc ::pq::ring::covers {times from to} {
    set slack [expr {1e-15 + 1e-9 * abs($to)}]
    if {$from >= $to} {
        error "window from $from s to $to s is empty"
    }
    if {[lindex $times 0] > $from + $slack || [lindex $times end] < $to - $slack} {
        error "waveform from [lindex $times 0] s to [lindex $times end] s does not cover $from s to $to s"
    }
}

# ---------------------------------------------------------------- window figures

# Time-weighted mean over a window, by trapezoids between the samples that
# lie inside it, so uneven time steps are fine.
proc ::pq::ring::mean {times values from to} {
    check $times $values
    covers $times $from $to
    set sum 0.0
    set span 0.0
    set last_time ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$last_time ne ""} {
            set sum [expr {$sum + 0.5 * ($time - $last_time) * ($value + $last_value)}]
            set span [expr {$span + $time - $last_time}]
        }
        set last_time $time
        set last_value $value
    }
    if {$span <= 0.0} {
        error "window from $from s to $to s holds fewer than two samples"
    }
    expr {$sum / $span}
}

# Largest |value - reference| over the samples inside a window.
proc ::pq::ring::deviation {times values from to reference} {
    check $times $values
    covers $times $from $to
    set largest ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set distance [expr {abs($value - $reference)}]
        if {$largest eq "" || $distance > $largest} {
            set largest $distance
        }
    }
    if {$largest eq ""} {
        error "window from $from s to $to s holds no sample"
    }
    return $largest
}

# ---------------------------------------------------------------- decay

# Largest deviation late after the kick against the largest early after it,
# in dB; negative for a ring that dies down, positive for one that grows.
# Both are taken from the waveform's mean over the late window, which stands
# for its final value. Windows are in seconds from the kick. The waveform
# must be at rest before the kick, within a hundredth of its early
# deviation, or else the figure would include a start-up transient.
proc ::pq::ring::decay_db {times values kick {early {0 5e-9}} {late {40e-9 50e-9}}} {
    lassign $early early_from early_to
    lassign $late late_from late_to
    if {$early_to > $late_from} {
        error "early window ends after the late window starts"
    }
    check $times $values
    if {[lindex $times 0] >= $kick} {
        error "waveform starts at the kick, so its rest before it is unknown"
    }
    set rest [deviation $times $values [lindex $times 0] $kick [lindex $values 0]]
    set reference [mean $times $values [expr {$kick + $late_from}] [expr {$kick + $late_to}]]
    set first [deviation $times $values [expr {$kick + $early_from}] [expr {$kick + $early_to}] $reference]
    set last [deviation $times $values [expr {$kick + $late_from}] [expr {$kick + $late_to}] $reference]
    # Rounding in the mean leaves a flat waveform a deviation near 1e-16 of its level.
    if {$first <= 1e-12 * abs($reference)} {
        error "waveform does not move after the kick"
    }
    if {$rest > 0.01 * $first} {
        error "waveform moves by $rest before the kick, against $first after it, so it was not at rest"
    }
    if {$last <= 1e-12 * abs($reference)} {
        error "waveform is exactly flat late after the kick, so its decay has no value"
    }
    dict create rest $rest reference $reference early $first late $last \
        db [expr {20.0 * log10($last / $first)}]
}
