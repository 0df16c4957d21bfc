# ------------------------------------------------------------------------------
# harmonics.tcl   harmonic levels of a periodic waveform
# ------------------------------------------------------------------------------

package provide pq::harmonics 1.0
package require pq::rawfile

namespace eval ::pq::harmonics {}

# ---------------------------------------------------------------- one harmonic

# Peak amplitude of the component at frequency over the window from..to.
# The waveform is taken as straight between its time points and each piece
# is integrated against the complex exponential exactly, so uneven time
# steps cost no accuracy. The window should hold whole cycles of the
# fundamental, or the other harmonics leak in.
proc ::pq::harmonics::amplitude {times values frequency from to} {
    ::pq::rawfile::check_waveform $times $values
    if {$frequency <= 0} {
        error "frequency must be positive"
    }
    if {$to <= $from} {
        error "window from $from to $to s is empty"
    }
    set span [expr {$to - $from}]
    if {$from < [lindex $times 0] - 1e-9 * $span || $to > [lindex $times end] + 1e-9 * $span} {
        error "window from $from to $to s lies outside the waveform"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set real 0.0
    set imaginary 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to || $t1 == $t0} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        if {$t0 < $from} {
            set v0 [expr {$v0 + $slope * ($from - $t0)}]
            set t0 $from
        }
        if {$t1 > $to} {
            set v1 [expr {$v0 + $slope * ($to - $t0)}]
            set t1 $to
        }

        # integral of (v0 + slope (t - t0)) exp(j omega t) from t0 to t1
        set c0 [expr {cos($omega * $t0)}]
        set s0 [expr {sin($omega * $t0)}]
        set c1 [expr {cos($omega * $t1)}]
        set s1 [expr {sin($omega * $t1)}]
        set real [expr {$real + ($v1 * $s1 - $v0 * $s0) / $omega \
                               + $slope * ($c1 - $c0) / ($omega * $omega)}]
        set imaginary [expr {$imaginary + ($v0 * $c0 - $v1 * $c1) / $omega \
                                         + $slope * ($s1 - $s0) / ($omega * $omega)}]
    }
    expr {2.0 * hypot($real, $imaginary) / $span}
}

# ---------------------------------------------------------------- levels

# Levels of the listed harmonic orders in dB relative to the fundamental,
# as a dict order -> dBc, with the fundamental's amplitude under key 1.
proc ::pq::harmonics::levels {times values fundamental from to orders} {
    set carrier [amplitude $times $values $fundamental $from $to]
    if {$carrier <= 0.0} {
        error "the waveform has no component at $fundamental Hz"
    }
    set result [dict create 1 $carrier]
    foreach order $orders {
        if {![string is integer -strict $order] || $order < 2} {
            error "harmonic order '$order' is not an integer of 2 or more"
        }
        set level [amplitude $times $values [expr {$order * $fundamental}] $from $to]
        dict set result $order [expr {$level > 0.0 ? 20.0 * log10($level / $carrier) : -Inf}]
    }
    return $result
}

# Levels of one node's waveform in a transient raw file.
proc ::pq::harmonics::from_raw {path node fundamental from to orders} {
    set raw [::pq::rawfile::read $path [list $node]]
    if {[lindex [dict get $raw names] 0] ne "time"} {
        error "$path: not a transient run"
    }
    levels [::pq::rawfile::vector $raw time] [::pq::rawfile::vector $raw $node] \
        $fundamental $from $to $orders
}
