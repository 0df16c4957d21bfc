# ------------------------------------------------------------------------------
# stability.test   Edwards mu, MSG, conversions and mixed modes
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tools]
package require pq::stability
package require pq::cmath
namespace import ::pq::cmath::*

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc matrix_close {a b {tolerance 1e-9}} {
    foreach rowa $a rowb $b {
        foreach x $rowa y $rowb {
            if {[cabs [csub $x $y]] > $tolerance} {
                return 0
            }
        }
    }
    return 1
}

# ---------------------------------------------------------------- mu

# S = [[0.5, 0.1], [2, 0.2]] real: D = 0.1 - 0.2 = -0.1,
# mu = 0.75 / (|0.2 + 0.05| + 0.2) = 5/3, and with the ports swapped
# mu = 0.96 / (|0.5 + 0.02| + 0.2) = 4/3.
set asymmetric {{{0.5 0} {0.1 0}} {{2 0} {0.2 0}}}
set swapped    {{{0.2 0} {2 0}} {{0.1 0} {0.5 0}}}

test mu-hand-derived {mu of a real two-port worked by hand} -body {
    close_to [::pq::stability::mu $asymmetric] [expr {5.0 / 3.0}]
} -result 1

test mu-swapped-ports {swapping the ports gives the other hand-derived mu} -body {
    close_to [::pq::stability::mu $swapped] [expr {4.0 / 3.0}]
} -result 1

# S11 = j0.6, S22 = 0.8, S12 = 0.3, S21 = 1.5 j: D = j0.48 - j0.45 = j0.03,
# S22 - D conj(S11) = 0.8 - 0.018 = 0.782, |S12 S21| = 0.45,
# mu = 0.64 / 1.232 = 0.51948, below one.
test mu-complex-unstable {a complex two-port with mu below one} -body {
    close_to [::pq::stability::mu {{{0 0.6} {0.3 0}} {{0 1.5} {0.8 0}}}] [expr {0.64 / 1.232}]
} -result 1

test mu-undefined {a two-port with nothing to divide by fails} -body {
    ::pq::stability::mu {{{1 0} {0 0}} {{0 0} {0 0}}}
} -returnCodes error -match glob -result {mu undefined*}

test msg-power-ratio {MSG is |S21|/|S12| as a power ratio} -body {
    close_to [::pq::stability::msg_db $asymmetric] 13.0103 1e-5
} -result 1

# ---------------------------------------------------------------- conversions

test z-round-trip {S to Z and back} -body {
    set s {{{0.2 0.1} {0.05 -0.02}} {{1.1 0.4} {-0.3 0.2}}}
    matrix_close [::pq::stability::z_to_s [::pq::stability::s_to_z $s 50.0] 50.0] $s
} -result 1

# A tee of Za = 20, Zb = 30 + j10 and a shunt Zc = 40 - j25 has
# Z = [[Za + Zc, Zc], [Zc, Zb + Zc]]; a third port at the middle node sees Zc.
test reduce-tee {dropping the middle port of a tee leaves the tee's two-port} -body {
    set za {20 0}
    set zb {30 10}
    set zc {40 -25}
    set z3 [list \
        [list [cadd $za $zc] $zc $zc] \
        [list $zc [cadd $zb $zc] $zc] \
        [list $zc $zc $zc]]
    set z2 [list [list [cadd $za $zc] $zc] [list $zc [cadd $zb $zc]]]
    set s3 [::pq::stability::z_to_s $z3 50.0]
    matrix_close [::pq::stability::reduce $s3 50.0 {0 1}] [::pq::stability::z_to_s $z2 50.0]
} -result 1

# ---------------------------------------------------------------- mixed modes

# A four-port made from chosen dd and cc two-ports with no mode conversion
# must give them back, and a matched balanced line has Sdd21 = 1.
test mixed-mode-round-trip {dd and cc two-ports come back from their four-port} -body {
    set dd {{{0.1 0.2} {0.01 0}} {{3 -1} {0.4 0}}}
    set cc {{{0.5 0} {0.02 0.01}} {{0.7 0} {-0.2 0.1}}}
    set k [expr {1.0 / sqrt(2.0)}]
    set nk [expr {-$k}]
    set m [list [list [list $k 0] [list $nk 0] {0 0} {0 0}] \
                [list {0 0} {0 0} [list $k 0] [list $nk 0]] \
                [list [list $k 0] [list $k 0] {0 0} {0 0}] \
                [list {0 0} {0 0} [list $k 0] [list $k 0]]]
    set mixed [mzero 4]
    foreach {i j} {0 0 0 1 1 0 1 1} {
        lset mixed $i $j [lindex $dd $i $j]
        lset mixed [expr {$i + 2}] [expr {$j + 2}] [lindex $cc $i $j]
    }
    set four [mmul [mmul [mhermitian $m] $mixed] $m]
    set modes [::pq::stability::mixed_mode $four]
    expr {[matrix_close [dict get $modes dd] $dd] && [matrix_close [dict get $modes cc] $cc]}
} -result 1

test mixed-mode-through {two matched lines in parallel pass the differential mode} -body {
    set four {{{0 0} {0 0} {1 0} {0 0}} {{0 0} {0 0} {0 0} {1 0}} {{1 0} {0 0} {0 0} {0 0}} {{0 0} {1 0} {0 0} {0 0}}}
    set dd [dict get [::pq::stability::mixed_mode $four] dd]
    matrix_close $dd {{{0 0} {1 0}} {{1 0} {0 0}}} 1e-12
} -result 1

test mixed-mode-needs-four-ports {a two-port is refused} -body {
    ::pq::stability::mixed_mode $asymmetric
} -returnCodes error -result {mixed-mode conversion needs a four-port}

cleanupTests
