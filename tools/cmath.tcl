# ------------------------------------------------------------------------------
# cmath.tcl   complex numbers and small complex matrices
# ------------------------------------------------------------------------------

# A complex number is a list {re im}; a matrix is a list of rows.

package provide pq::cmath 1.0

namespace eval ::pq::cmath {
    namespace export cadd csub cmul cdiv cconj cabs cscale \
        mzero midentity mmul madd msub mscale minverse mhermitian mblock
}

# ---------------------------------------------------------------- scalars

proc ::pq::cmath::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::pq::cmath::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::pq::cmath::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::pq::cmath::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc ::pq::cmath::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc ::pq::cmath::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc ::pq::cmath::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# ---------------------------------------------------------------- matrices

proc ::pq::cmath::mzero {rows {columns ""}} {
    if {$columns eq ""} {
        set columns $rows
    }
    lrepeat $rows [lrepeat $columns {0.0 0.0}]
}

proc ::pq::cmath::midentity {n} {
    set matrix [mzero $n]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i $i {1.0 0.0}
    }
    return $matrix
}

proc ::pq::cmath::mmul {a b} {
    set rows [llength $a]
    set inner [llength $b]
    set columns [llength [lindex $b 0]]
    if {[llength [lindex $a 0]] != $inner} {
        error "matrix sizes do not match"
    }
    set result {}
    foreach row $a {
        set out {}
        for {set j 0} {$j < $columns} {incr j} {
            set re 0.0
            set im 0.0
            for {set k 0} {$k < $inner} {incr k} {
                lassign [lindex $row $k] ar ai
                lassign [lindex $b $k $j] br bi
                set re [expr {$re + $ar * $br - $ai * $bi}]
                set im [expr {$im + $ar * $bi + $ai * $br}]
            }
            lappend out [list $re $im]
        }
        lappend result $out
    }
    return $result
}

proc ::pq::cmath::madd {a b} {
    set result {}
    foreach rowa $a rowb $b {
        set out {}
        foreach x $rowa y $rowb {
            lappend out [cadd $x $y]
        }
        lappend result $out
    }
    return $result
}

proc ::pq::cmath::msub {a b} {
    set result {}
    foreach rowa $a rowb $b {
        set out {}
        foreach x $rowa y $rowb {
            lappend out [csub $x $y]
        }
        lappend result $out
    }
    return $result
}

proc ::pq::cmath::mscale {a k} {
    set result {}
    foreach row $a {
        set out {}
        foreach x $row {
            lappend out [cscale $x $k]
        }
        lappend result $out
    }
    return $result
}

proc ::pq::cmath::mhermitian {a} {
    set rows [llength $a]
    set columns [llength [lindex $a 0]]
    set result {}
    for {set j 0} {$j < $columns} {incr j} {
        set out {}
        for {set i 0} {$i < $rows} {incr i} {
            lappend out [cconj [lindex $a $i $j]]
        }
        lappend result $out
    }
    return $result
}

# Rows and columns picked by index list.
proc ::pq::cmath::mblock {a indices} {
    set result {}
    foreach i $indices {
        set out {}
        foreach j $indices {
            lappend out [lindex $a $i $j]
        }
        lappend result $out
    }
    return $result
}

# Gauss-Jordan with partial pivoting.
proc ::pq::cmath::minverse {a} {
    set n [llength $a]
    set work {}
    set identity [midentity $n]
    for {set i 0} {$i < $n} {incr i} {
        lappend work [concat [lindex $a $i] [lindex $identity $i]]
    }
    set scale 0.0
    foreach row $a {
        foreach x $row {
            set scale [expr {max($scale, [cabs $x])}]
        }
    }
    if {$scale == 0.0} {
        error "singular matrix"
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        set best [cabs [lindex $work $column $column]]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set size [cabs [lindex $work $row $column]]
            if {$size > $best} {
                set best $size
                set pivot $row
            }
        }
        if {$best <= 1e-14 * $scale} {
            error "singular matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $work $pivot]
            lset work $pivot [lindex $work $column]
            lset work $column $swap
        }
        set pivotvalue [lindex $work $column $column]
        set pivotrow {}
        foreach x [lindex $work $column] {
            lappend pivotrow [cdiv $x $pivotvalue]
        }
        lset work $column $pivotrow
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $work $row $column]
            if {[lindex $factor 0] == 0.0 && [lindex $factor 1] == 0.0} {
                continue
            }
            set out {}
            foreach x [lindex $work $row] p $pivotrow {
                lappend out [csub $x [cmul $factor $p]]
            }
            lset work $row $out
        }
    }
    set result {}
    foreach row $work {
        lappend result [lrange $row $n end]
    }
    return $result
}
