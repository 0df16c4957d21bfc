# ------------------------------------------------------------------------------
# envelope.tcl   carrier envelope and settling time
# ------------------------------------------------------------------------------

package provide pq::envelope 1.0
package require pq::rawfile

namespace eval ::pq::envelope {}

# ---------------------------------------------------------------- envelope

# Fundamental amplitude of the carrier over consecutive whole cycles from
# start, by a one-bin Fourier integral (trapezoids, so uneven time steps are
# fine). Returns a list of {centre amplitude}, one a cycle.
proc ::pq::envelope::cycles {times values frequency start} {
    ::pq::rawfile::check_waveform $times $values
    set count [llength $times]
    if {$frequency <= 0} {
        error "carrier frequency must be positive"
    }
    set period [expr {1.0 / $frequency}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set stop [lindex $times end]
    set result {}
    set index 0
    for {set cycle 0} {1} {incr cycle} {
        set from [expr {$start + $cycle * $period}]
        set to [expr {$from + $period}]
        if {$to > $stop * (1 + 1e-12)} {
            break
        }
        while {$index + 1 < $count && [lindex $times [expr {$index + 1}]] <= $from} {
            incr index
        }
        set in_phase 0.0
        set quadrature 0.0
        set last_time $from
        set last_value [sample $times $values $index $from]
        set k [expr {$index + 1}]
        while {$k < $count && [lindex $times $k] < $to} {
            set time [lindex $times $k]
            set value [lindex $values $k]
            set in_phase [expr {$in_phase + 0.5 * ($time - $last_time) \
                * ($value * cos($omega * $time) + $last_value * cos($omega * $last_time))}]
            set quadrature [expr {$quadrature + 0.5 * ($time - $last_time) \
                * ($value * sin($omega * $time) + $last_value * sin($omega * $last_time))}]
            set last_time $time
            set last_value $value
            incr k
        }
        set value [sample $times $values [expr {$k - 1}] $to]
        set in_phase [expr {$in_phase + 0.5 * ($to - $last_time) \
            * ($value * cos($omega * $to) + $last_value * cos($omega * $last_time))}]
        set quadrature [expr {$quadrature + 0.5 * ($to - $last_time) \
            * ($value * sin($omega * $to) + $last_value * sin($omega * $last_time))}]
        set amplitude [expr {2.0 / $period * hypot($in_phase, $quadrature)}]
        lappend result [list [expr {$from + 0.5 * $period}] $amplitude]
    }
    if {[llength $result] == 0} {
        error "waveform holds no whole carrier cycle after $start s"
    }
    return $result
}

# Linear interpolation at time, searching forward from index.
proc ::pq::envelope::sample {times values index time} {
    set count [llength $times]
    while {$index + 1 < $count && [lindex $times [expr {$index + 1}]] < $time} {
        incr index
    }
    if {$index + 1 >= $count} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# ---------------------------------------------------------------- settling

# Final amplitude is the mean of the last tail cycles. The settling time is
# the centre of the first cycle from which every later cycle stays within
# band_db of it, measured from the edge.
proc ::pq::envelope::settling {envelope edge band_db tail} {
    set count [llength $envelope]
    if {$count < $tail + 1} {
        error "envelope has $count cycles, fewer than the $tail averaged for the final value"
    }
    set sum 0.0
    foreach point [lrange $envelope end-[expr {$tail - 1}] end] {
        set sum [expr {$sum + [lindex $point 1]}]
    }
    set final [expr {$sum / $tail}]
    if {$final <= 0.0} {
        error "final amplitude is zero"
    }
    set high [expr {$final * pow(10.0, $band_db / 20.0)}]
    set low [expr {$final * pow(10.0, -$band_db / 20.0)}]
    set settled ""
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set amplitude [lindex $envelope $i 1]
        if {$amplitude > $high || $amplitude < $low} {
            break
        }
        set settled [lindex $envelope $i 0]
    }
    if {$settled eq ""} {
        error "envelope does not settle within $band_db dB"
    }
    dict create final $final time [expr {$settled - $edge}]
}

# Envelope error in dB at a time, against the final amplitude.
proc ::pq::envelope::error_db {envelope time final} {
    set best ""
    set gap Inf
    foreach point $envelope {
        set distance [expr {abs([lindex $point 0] - $time)}]
        if {$distance < $gap} {
            set gap $distance
            set best [lindex $point 1]
        }
    }
    if {$best eq "" || $best <= 0.0} {
        error "no envelope near $time s"
    }
    expr {20.0 * log10($best / $final)}
}

# ---------------------------------------------------------------- edges

# First crossing of threshold in the direction given (rise or fall), by
# linear interpolation.
proc ::pq::envelope::crossing {times values threshold direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set last_time ""
    set last_value ""
    foreach time $times value $values {
        if {![string is double -strict $value]} {
            error "waveform holds '$value', which is not a number"
        }
        if {$last_time ne ""} {
            if {($direction eq "rise" && $last_value < $threshold && $value >= $threshold)
                || ($direction eq "fall" && $last_value > $threshold && $value <= $threshold)} {
                return [expr {$last_time + ($threshold - $last_value) \
                    * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    error "no $direction through $threshold"
}
