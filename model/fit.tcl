# ------------------------------------------------------------------------------
# fit.tcl   pq_model parameters from the block runs
# ------------------------------------------------------------------------------

package require pq::rawfile 1.0
package provide pq::fit 1.0

# The Rapp fits minimise the sum of the 8th powers of their errors in dB,
# close to the largest error, because the model's figure is its largest
# error over the sweep.
namespace eval ::pq::fit {
    variable steps_per_sweep 8
    variable load_ohm        50.0
    variable norm            8.0

    # Parameters that the half-power mode has of its own, each under a
    # half_ prefix. The supply, power-down current and settling are shared.
    variable moded {
        drv_gain drv_sat drv_smooth out_gain out_sat out_smooth
        idd_bias idd_drv idd_pa idd_c1 idd_c2
    }
}

# ---------------------------------------------------------------- curves

# Rapp AM-AM curve: gain g, saturation amplitude a_sat, smoothness p.
proc ::pq::fit::rapp {x gain saturation smooth} {
    set linear [expr {$gain * $x}]
    expr {$linear / pow(1.0 + pow($linear / $saturation, 2.0 * $smooth), 1.0 / (2.0 * $smooth))}
}

proc ::pq::fit::dbm {amplitude} {
    variable load_ohm
    if {$amplitude <= 0} {
        error "amplitude $amplitude V has no power in dBm"
    }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $load_ohm) / 1e-3)}
}

# Peak differential EMF of the two antiphase 50 ohm sources for an
# available power in dBm.
proc ::pq::fit::input_amplitude {pin_dbm} {
    expr {2.0 * sqrt(0.2 * pow(10.0, $pin_dbm / 10.0))}
}

# ---------------------------------------------------------------- minimiser

# Nelder-Mead over a fixed count of iterations; returns the best point.
proc ::pq::fit::minimise {cost start scales {iterations 600}} {
    set n [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $scales $i]}]
        lappend simplex $point
    }
    set values {}
    foreach point $simplex {
        lappend values [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $simplex end]
        set centre [lrepeat $n 0.0]
        foreach point [lrange $simplex 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $n}}]
        }
        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $n} {incr i} {
                    set point [lmap b $best p [lindex $simplex $i] {expr {0.5 * ($b + $p)}}]
                    lset simplex $i $point
                    lset values $i [{*}$cost $point]
                }
            }
        }
    }
    lindex $simplex [lindex [lsort -real -indices $values] 0]
}

# ---------------------------------------------------------------- Rapp fit

# Error norm in dB of a Rapp curve in log parameters over the points.
proc ::pq::fit::rapp_cost {xs ys point} {
    lassign $point log_gain log_saturation log_smooth
    set smooth [expr {exp($log_smooth)}]
    if {$smooth < 0.2 || $smooth > 20.0} {
        return 1e30
    }
    set sum 0.0
    foreach x $xs y $ys {
        set model [rapp $x [expr {exp($log_gain)}] [expr {exp($log_saturation)}] $smooth]
        set sum [expr {$sum + pow(abs(20.0 * log10($model / $y)), $::pq::fit::norm)}]
    }
    return $sum
}

# Gain, saturation amplitude and smoothness that fit the points in dB.
proc ::pq::fit::fit_rapp {xs ys} {
    if {[llength $xs] < 4 || [llength $xs] != [llength $ys]} {
        error "a Rapp fit needs at least four points"
    }
    foreach x $xs y $ys {
        if {!([string is double -strict $x] && [string is double -strict $y]) || $x <= 0 || $y <= 0} {
            error "Rapp fit: point '$x $y' is not a positive pair"
        }
    }
    set order [lsort -real -indices $xs]
    set first [lindex $order 0]
    set gain [expr {[lindex $ys $first] / [lindex $xs $first]}]
    set saturation [expr {1.1 * [tcl::mathfunc::max {*}$ys]}]
    set best ""
    set best_cost Inf
    # Three starting smoothnesses, because the cost has shallow valleys
    # in p once the points reach only the knee.
    foreach smooth {1.0 2.5 6.0} {
        set start [list [expr {log($gain)}] [expr {log($saturation)}] [expr {log($smooth)}]]
        set point [minimise [list ::pq::fit::rapp_cost $xs $ys] $start {0.2 0.2 0.4}]
        set point [minimise [list ::pq::fit::rapp_cost $xs $ys] $point {0.02 0.02 0.05}]
        set cost [rapp_cost $xs $ys $point]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best $point
        }
    }
    lmap value $best {expr {exp($value)}}
}

# ---------------------------------------------------------------- polynomial

# Least-squares polynomial coefficients, lowest order first. With
# through_zero the constant is held at 0 and left out of the result.
proc ::pq::fit::fit_polynomial {xs ys order {through_zero 0}} {
    set powers {}
    for {set k [expr {$through_zero ? 1 : 0}]} {$k <= $order} {incr k} {
        lappend powers $k
    }
    if {[llength $xs] < [llength $powers]} {
        error "a polynomial of order $order needs [llength $powers] points"
    }
    set matrix {}
    set vector {}
    foreach i $powers {
        set row {}
        foreach j $powers {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend vector $sum
    }
    solve $matrix $vector
}

proc ::pq::fit::polynomial {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

# Gaussian elimination with partial pivoting.
proc ::pq::fit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row $column} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            lset matrix $row [lmap a [lindex $matrix $row] b [lindex $matrix $column] {expr {$a - $factor * $b}}]
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# ---------------------------------------------------------------- settling

# Delay and time constant of a delayed first-order step,
# x = 1 - exp(-(t - t_edge - delay) / tau), from its 10 % and 63.2 % crossings.
# The step runs from its value at t_edge to its mean over the last ns before t_end.
proc ::pq::fit::settling {times values t_edge t_end {smallest 1e-3}} {
    ::pq::rawfile::check_waveform $times $values
    set start ""
    set final_sum 0.0
    set final_count 0
    foreach t $times v $values {
        if {$start eq "" && $t >= $t_edge} {
            set start $v
        }
        if {$t >= $t_end - 1e-9 && $t <= $t_end} {
            set final_sum [expr {$final_sum + $v}]
            incr final_count
        }
    }
    if {$start eq "" || $final_count == 0} {
        error "step at [expr {$t_edge * 1e9}] ns: the waveform does not cover it"
    }
    set final [expr {$final_sum / $final_count}]
    set swing [expr {$final - $start}]
    if {abs($swing) < $smallest} {
        error "step at [expr {$t_edge * 1e9}] ns: the waveform moves by [format %.2g $swing] only"
    }
    set t10 ""
    set t63 ""
    set previous_t ""
    set previous_x ""
    foreach t $times v $values {
        if {$t < $t_edge || $t > $t_end} {
            continue
        }
        set x [expr {($v - $start) / $swing}]
        foreach {level name} {0.1 t10 0.6321206 t63} {
            if {[set $name] eq "" && $x >= $level} {
                if {$previous_x eq "" || $x == $previous_x} {
                    set $name $t
                } else {
                    set $name [expr {$previous_t + ($level - $previous_x) * ($t - $previous_t) / ($x - $previous_x)}]
                }
            }
        }
        set previous_t $t
        set previous_x $x
    }
    if {$t63 eq ""} {
        error "step at [expr {$t_edge * 1e9}] ns: no 63 % crossing before [expr {$t_end * 1e9}] ns"
    }
    set tau [expr {($t63 - $t10) / (1.0 - log(1.0 / 0.9))}]
    set delay [expr {max(0.0, $t10 - $t_edge - log(1.0 / 0.9) * $tau)}]
    list $delay $tau
}

# First time a waveform crosses a level going up.
proc ::pq::fit::rising_edge {times values level} {
    set previous_t ""
    set previous_v ""
    foreach t $times v $values {
        if {$previous_v ne "" && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "no rising edge through $level"
}

# Mean of a waveform over the ns before a time.
proc ::pq::fit::mean_before {times values time} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $time - 1e-9 && $t <= $time} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no points in the ns before [expr {$time * 1e9}] ns"
    }
    expr {$sum / $count}
}

# ---------------------------------------------------------------- block runs

# Lines that a deck echoes, each 'TAG k field...' with numbers only; exactly
# steps_per_sweep of them, in order.
proc ::pq::fit::read_lines {path tag fields} {
    variable steps_per_sweep
    if {![file exists $path]} {
        error "$path: no such log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != [llength $fields] + 2} {
            error "$path: '$line' has [expr {[llength $words] - 2}] fields where [llength $fields] are needed"
        }
        set index [lindex $words 1]
        if {$index != [llength $rows]} {
            error "$path: step $index out of order"
        }
        set row [dict create]
        foreach name $fields value [lrange $words 2 end] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: $name '$value' in step $index is not a finite number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] != $steps_per_sweep} {
        error "$path: [llength $rows] $tag lines where $steps_per_sweep are needed"
    }
    return $rows
}

# Chain sweep: Pin, RFOUT and the four units' gate amplitudes, supply
# current. The driver's gate amplitude is the mean over the units that are
# on, which in the half-power mode are units 1 and 3.
proc ::pq::fit::read_chain {path {units {1 2 3 4}}} {
    if {![llength $units] || [llength [lsearch -all -not -regexp $units {^[1-4]$}]]} {
        error "units '$units' are not among 1 to 4"
    }
    set rows [read_lines $path chain_step {pin_dbm out_amplitude g1 g2 g3 g4 idd}]
    lmap row $rows {
        set sum 0.0
        foreach unit $units {
            set sum [expr {$sum + [dict get $row g$unit]}]
        }
        dict set row gate_amplitude [expr {$sum / [llength $units]}]
        dict set row in_amplitude [input_amplitude [dict get $row pin_dbm]]
        set row
    }
}

# Output-stage sweep: gate amplitude, RFOUT amplitude, supply current, and
# the quiescent current from the deck's operating-point line.
proc ::pq::fit::read_stage {path} {
    set rows [read_lines $path stage_step {gate_amplitude out_amplitude idd}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^op: .*idd (\S+) mA} $text -> milliamps] || ![string is double -strict $milliamps]} {
        error "$path: no operating-point current"
    }
    lmap row $rows {dict set row idd_quiescent [expr {$milliamps * 1e-3}]}
}

# Enable steps: each enable's delay and time constant, and the quiescent
# current that it adds, each followed until the next step. bias_en is
# followed on the supply current, because VG_DRV stays at VSS until drv_en.
# drv_en is followed on VG_DRV, not on the driver's feed, which dips before
# the regulator takes hold. pa_en is followed on an output gate's bias.
proc ::pq::fit::read_steps {path} {
    set names {v(bias_en) v(drv_en) v(pa_en) v(xtop.vg_drv) v(xtop.g1p) i(vsup)}
    set raw [::pq::rawfile::read $path $names]
    set times [::pq::rawfile::vector $raw time]
    set times [lmap t $times {expr {abs($t)}}]
    set current [lmap i [::pq::rawfile::vector $raw i(vsup)] {expr {-$i}}]
    set level [expr {0.5 * [tcl::mathfunc::max {*}[::pq::rawfile::vector $raw v(bias_en)]]}]
    set edges {}
    foreach enable {bias drv pa} {
        lappend edges [rising_edge $times [::pq::rawfile::vector $raw v(${enable}_en)] $level]
    }
    # Each step is followed until 1 ns before the next, whose 1 ns edge
    # would otherwise kick the current.
    set t_end [lindex $times end]
    set ends [list [expr {[lindex $edges 1] - 1e-9}] [expr {[lindex $edges 2] - 1e-9}] $t_end]
    set result [dict create]
    set before [mean_before $times $current [expr {[lindex $edges 0] - 1e-9}]]
    dict set result idd_off $before
    set followed [list $current 1e-5 [::pq::rawfile::vector $raw v(xtop.vg_drv)] 1e-3 \
        [::pq::rawfile::vector $raw v(xtop.g1p)] 1e-3]
    foreach enable {bias drv pa} {values smallest} $followed edge $edges end $ends {
        lassign [settling $times $values $edge $end $smallest] delay tau
        dict set result ${enable}_delay [expr {$delay * 1e9}]
        dict set result ${enable}_tau [expr {$tau * 1e9}]
        set after [mean_before $times $current $end]
        dict set result idd_$enable [expr {$after - $before}]
        set before $after
    }
    return $result
}

# ---------------------------------------------------------------- parameters

proc ::pq::fit::by_gate {a b} {
    expr {[dict get $a gate_amplitude] < [dict get $b gate_amplitude] ? -1 : 1}
}

# Every parameter of pq_model from the three block runs at one corner.
proc ::pq::fit::fit {chain stage steps vdd} {
    set parameters [dict create vdd_fit $vdd]

    # driver: chain input to the output gates
    set xs [lmap row $chain {dict get $row in_amplitude}]
    set ys [lmap row $chain {dict get $row gate_amplitude}]
    lassign [fit_rapp $xs $ys] gain saturation smooth
    dict set parameters drv_gain $gain
    dict set parameters drv_sat $saturation
    dict set parameters drv_smooth $smooth

    # Output stage: gates to RFOUT, over the gate amplitudes that the chain
    # reaches and the first stage level past them. A Rapp curve cannot bend
    # back up, and the class-AB stage's gain rises by about 0.5 dB at the
    # slow and cold corners before it compresses, so levels that the chain
    # never reaches would pull the curve away from those that it does.
    set reach [tcl::mathfunc::max {*}[lmap row $chain {dict get $row gate_amplitude}]]
    set xs {}
    set ys {}
    foreach row [lsort -command ::pq::fit::by_gate $stage] {
        lappend xs [dict get $row gate_amplitude]
        lappend ys [dict get $row out_amplitude]
        if {[dict get $row gate_amplitude] > $reach} {
            break
        }
    }
    lassign [fit_rapp $xs $ys] gain saturation smooth
    dict set parameters out_gain $gain
    dict set parameters out_sat $saturation
    dict set parameters out_smooth $smooth

    # Supply current above the quiescent: the output stage's rise with its
    # output amplitude from the stage run, and the rest of the chain's rise
    # (the driver's) from the chain run, each a quadratic through zero in
    # the output amplitude. The quiescent shares come from the enable steps.
    set xs [lmap row $stage {dict get $row out_amplitude}]
    set ys [lmap row $stage {expr {[dict get $row idd] - [dict get $row idd_quiescent]}}]
    lassign [fit_polynomial $xs $ys 2 1] stage_c1 stage_c2
    set quiescent 0.0
    foreach name {idd_off idd_bias idd_drv idd_pa} {
        dict set parameters $name [dict get $steps $name]
        set quiescent [expr {$quiescent + [dict get $steps $name]}]
    }
    set xs [lmap row $chain {dict get $row out_amplitude}]
    set ys [lmap row $chain {
        set a [dict get $row out_amplitude]
        expr {[dict get $row idd] - $quiescent - $stage_c1 * $a - $stage_c2 * $a * $a}
    }]
    lassign [fit_polynomial $xs $ys 2 1] chain_c1 chain_c2
    dict set parameters idd_c1 [expr {$stage_c1 + $chain_c1}]
    dict set parameters idd_c2 [expr {$stage_c2 + $chain_c2}]

    # enable settling, ns
    foreach name {bias_delay bias_tau drv_delay drv_tau pa_delay pa_tau} {
        dict set parameters $name [dict get $steps $name]
    }
    return $parameters
}

# The half-power mode's own parameters from a fit of its block runs, under
# their half_ prefix, with the shared ones as they are.
proc ::pq::fit::half_parameters {parameters} {
    variable moded
    set result [dict create]
    dict for {name value} $parameters {
        if {$name in $moded} {
            set name half_$name
        }
        dict set result $name $value
    }
    return $result
}

# A block deck's text with its mode parameter set. A deck without exactly
# one '.param half' line cannot be run in a chosen mode, so it stops.
proc ::pq::fit::set_mode {text half} {
    if {$half ni {0 1}} {
        error "half is '$half' where 0 or 1 is needed"
    }
    set lines [split $text "\n"]
    set found [lsearch -all -regexp $lines {^\s*\.param\s+half\s*=}]
    if {[llength $found] != 1} {
        error "the deck has [llength $found] '.param half' lines where one is needed"
    }
    lset lines [lindex $found 0] ".param half = $half"
    join $lines "\n"
}

proc ::pq::fit::write_parameters {path parameters first_line} {
    set channel [open $path w]
    puts $channel $first_line
    dict for {name value} $parameters {
        puts $channel [format "%-16s %.9g" $name $value]
    }
    close $channel
}
