# ------------------------------------------------------------------------------
# stability.tcl   mixed-mode two-ports, Edwards mu and MSG
# ------------------------------------------------------------------------------

package require pq::cmath 1.0
package provide pq::stability 1.0

namespace eval ::pq::stability {
    namespace import ::pq::cmath::*
}

# ---------------------------------------------------------------- two-port figures

# Edwards-Sinsky: mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).
# mu > 1 is unconditional stability with the geometric margin mu - 1.
proc ::pq::stability::mu {s} {
    set s11 [lindex $s 0 0]
    set s12 [lindex $s 0 1]
    set s21 [lindex $s 1 0]
    set s22 [lindex $s 1 1]
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [cconj $s11]]]] \
                           + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0.0} {
        error "mu undefined: S22 - D conj(S11) and S12 S21 are both zero"
    }
    expr {(1.0 - pow([cabs $s11], 2)) / $denominator}
}

# MSG = |S21| / |S12|, a power ratio.
proc ::pq::stability::msg_db {s} {
    set s12 [cabs [lindex $s 0 1]]
    if {$s12 == 0.0} {
        error "MSG undefined: S12 is zero"
    }
    expr {10.0 * log10([cabs [lindex $s 1 0]] / $s12)}
}

# ---------------------------------------------------------------- conversions

# Z = z0 (I + S)(I - S)^-1
proc ::pq::stability::s_to_z {s z0} {
    set n [llength $s]
    set identity [midentity $n]
    mscale [mmul [madd $identity $s] [minverse [msub $identity $s]]] $z0
}

# S = (Z - z0 I)(Z + z0 I)^-1
proc ::pq::stability::z_to_s {z z0} {
    set reference [mscale [midentity [llength $z]] $z0]
    mmul [msub $z $reference] [minverse [madd $z $reference]]
}

# Keeps the listed ports and leaves every other port open, as if its
# termination were not there.
proc ::pq::stability::reduce {s z0 ports} {
    z_to_s [mblock [s_to_z $s $z0] $ports] $z0
}

# Four-port with ports (in+, in-, out+, out-) to the differential and
# common-mode two-ports. The differential reference is 2 z0 and the
# common-mode reference z0 / 2.
proc ::pq::stability::mixed_mode {s} {
    if {[llength $s] != 4} {
        error "mixed-mode conversion needs a four-port"
    }
    set k [expr {1.0 / sqrt(2.0)}]
    set m [list \
        [list [list $k 0.0] [list [expr {-$k}] 0.0] {0.0 0.0} {0.0 0.0}] \
        [list {0.0 0.0} {0.0 0.0} [list $k 0.0] [list [expr {-$k}] 0.0]] \
        [list [list $k 0.0] [list $k 0.0] {0.0 0.0} {0.0 0.0}] \
        [list {0.0 0.0} {0.0 0.0} [list $k 0.0] [list $k 0.0]]]
    set mixed [mmul [mmul $m $s] [mhermitian $m]]
    dict create \
        dd [mblock $mixed {0 1}] \
        cc [mblock $mixed {2 3}]
}

# ---------------------------------------------------------------- sweeps

# mu of the differential and common-mode two-ports, and their MSG, at each
# of a network's frequencies from fmin to fmax, for the four ports listed
# (gate+, gate-, drain+, drain-), the other ports left open. Returns a list
# of {frequency mu_dm mu_cm msg_dm_db msg_cm_db}.
proc ::pq::stability::unit_curve {network ports {fmin 0.0} {fmax Inf}} {
    set z0 [dict get $network z0]
    set curve {}
    foreach frequency [dict get $network frequencies] matrix [dict get $network matrices] {
        if {$frequency < $fmin * (1 - 1e-9) || $frequency > $fmax * (1 + 1e-9)} {
            continue
        }
        set four [expr {[llength $matrix] == 4 && $ports eq {0 1 2 3}
                        ? $matrix : [reduce $matrix $z0 $ports]}]
        set modes [mixed_mode $four]
        lappend curve [list $frequency \
            [mu [dict get $modes dd]] [mu [dict get $modes cc]] \
            [msg_db [dict get $modes dd]] [msg_db [dict get $modes cc]]]
    }
    return $curve
}

# Lowest mu of each mode from fmin to fmax, and MSG at the point nearest
# fmsg within that band, from a unit_curve. Points outside the band never
# count, however low their mu.
proc ::pq::stability::curve_figures {curve fmin fmax fmsg} {
    set dm_min Inf
    set cm_min Inf
    set dm_at ""
    set cm_at ""
    set msg ""
    set msg_cm ""
    set best_gap Inf
    set used 0
    foreach point $curve {
        lassign $point frequency dm cm msg_dm msg_cm_point
        if {$frequency < $fmin * (1 - 1e-9) || $frequency > $fmax * (1 + 1e-9)} {
            continue
        }
        incr used
        if {$dm < $dm_min} {
            set dm_min $dm
            set dm_at $frequency
        }
        if {$cm < $cm_min} {
            set cm_min $cm
            set cm_at $frequency
        }
        set gap [expr {abs($frequency - $fmsg)}]
        if {$gap < $best_gap} {
            set best_gap $gap
            set msg $msg_dm
            set msg_cm $msg_cm_point
        }
    }
    if {$used < 2} {
        error "fewer than two frequencies from $fmin to $fmax Hz"
    }
    dict create dm_min $dm_min dm_at $dm_at cm_min $cm_min cm_at $cm_at \
        msg_db $msg msg_cm_db $msg_cm points $used
}

proc ::pq::stability::unit_figures {network ports fmin fmax fmsg} {
    curve_figures [unit_curve $network $ports $fmin $fmax] $fmin $fmax $fmsg
}
