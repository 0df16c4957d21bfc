# ------------------------------------------------------------------------------
# passivity.tcl   eigenvalues of I - S^H S over a sweep
# ------------------------------------------------------------------------------

package require pq::cmath 1.0
package provide pq::passivity 1.0

namespace eval ::pq::passivity {
    namespace import ::pq::cmath::*
}

# ---------------------------------------------------------------- eigenvalues

# Cyclic Jacobi rotations on a real symmetric matrix; returns the
# eigenvalues, lowest first.
proc ::pq::passivity::symmetric_eigenvalues {a} {
    set n [llength $a]
    for {set sweep 0} {$sweep < 100} {incr sweep} {
        set off 0.0
        set total 0.0
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set value [lindex $a $i $j]
                set total [expr {$total + $value * $value}]
                if {$i != $j} {
                    set off [expr {$off + $value * $value}]
                }
            }
        }
        if {$off <= 1e-24 * max($total, 1e-300)} {
            set values {}
            for {set i 0} {$i < $n} {incr i} {
                lappend values [lindex $a $i $i]
            }
            return [lsort -real $values]
        }
        for {set p 0} {$p < $n - 1} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set app [lindex $a $p $p]
                set aqq [lindex $a $q $q]
                set theta [expr {($aqq - $app) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $n} {incr k} {
                    set akp [lindex $a $k $p]
                    set akq [lindex $a $k $q]
                    lset a $k $p [expr {$c * $akp - $s * $akq}]
                    lset a $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $n} {incr k} {
                    set apk [lindex $a $p $k]
                    set aqk [lindex $a $q $k]
                    lset a $p $k [expr {$c * $apk - $s * $aqk}]
                    lset a $q $k [expr {$s * $apk + $c * $aqk}]
                }
            }
        }
    }
    error "Jacobi rotations did not converge"
}

# A Hermitian H = A + jB has the eigenvalues of [[A, -B], [B, A]], each twice.
proc ::pq::passivity::hermitian_eigenvalues {h} {
    set n [llength $h]
    set real {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        set row {}
        for {set j 0} {$j < 2 * $n} {incr j} {
            lassign [lindex $h [expr {$i % $n}] [expr {$j % $n}]] re im
            if {($i < $n) == ($j < $n)} {
                lappend row $re
            } elseif {$i < $n} {
                lappend row [expr {-$im}]
            } else {
                lappend row $im
            }
        }
        lappend real $row
    }
    set values [symmetric_eigenvalues $real]
    set result {}
    foreach {first second} $values {
        lappend result [expr {0.5 * ($first + $second)}]
    }
    return $result
}

# ---------------------------------------------------------------- sweep

# Lowest eigenvalue of I - S^H S over a network's frequencies, with the
# frequency where it lies.
proc ::pq::passivity::lowest {network} {
    set lowest Inf
    set where ""
    foreach frequency [dict get $network frequencies] s [dict get $network matrices] {
        set n [llength $s]
        set h [msub [midentity $n] [mmul [mhermitian $s] $s]]
        set value [lindex [hermitian_eigenvalues $h] 0]
        if {$value < $lowest} {
            set lowest $value
            set where $frequency
        }
    }
    if {$where eq ""} {
        error "network holds no frequency"
    }
    dict create eigenvalue $lowest frequency $where
}
