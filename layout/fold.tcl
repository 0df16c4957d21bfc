#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# fold.tcl   folds extracted fingers into the schematic's instances
# ------------------------------------------------------------------------------

# tclsh layout/fold.tcl EXTRACTED SCHEMATIC OUTPUT
#
# A group of fingers is folded only when it is exactly the schematic device
# that shares its terminals, model and length: ng times m fingers, each of
# width w/ng. Any other finger is written as Magic extracted it, so that a
# drawing fault still reaches LVS.
#
# A folded device keeps the junctions that Magic measured: each finger's ad
# and pd belong to its first terminal and its as and ps to its third, and
# their sums on the device's drain and source are divided by m. The kit's
# subcircuit would otherwise put the larger outer columns on the source,
# where the layout has drains.

package provide pq::fold 1.0

namespace eval ::pq::fold {
    variable geometry {w l ad as pd ps m ng nf}
    variable scale {
        t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15
    }
}

# ---------------------------------------------------------------- parsing

proc ::pq::fold::value {text} {
    variable scale
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+0-9.e]+?)(meg|mil|[tgkmunpf])[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "fold: cannot read the value '$text'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Logical lines with continuations joined and comments dropped.
proc ::pq::fold::lines {text} {
    set result {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end] [string trim [string range $line 1 end]]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Subcircuits as a dict: name -> {ports LIST body LIST}.
proc ::pq::fold::subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set result $name [dict create ports $ports body {}]
        } elseif {$head eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict with result $name {
                lappend body $line
            }
        }
    }
    return $result
}

# An instance line as {name nets model params}.
proc ::pq::fold::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set params [dict create]
    set positional {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key text]} {
            dict set params [string tolower $key] $text
        } else {
            lappend positional $word
        }
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $params]
}

# ---------------------------------------------------------------- schematic

# Leaf devices of CELL with top-level nets: a list of {path nets model params}.
proc ::pq::fold::flatten {cells cell {map {}} {path ""}} {
    set result {}
    set ports [dict get $cells $cell ports]
    foreach line [dict get $cells $cell body] {
        if {[string toupper [string index $line 0]] ne "X"} {
            continue
        }
        lassign [instance $line] name nets model params
        set outer {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend outer [dict get $map $net]
            } elseif {$net in $ports || $path eq ""} {
                lappend outer $net
            } else {
                lappend outer ${path}_$net
            }
        }
        set here [expr {$path eq "" ? $name : "${path}_$name"}]
        if {[dict exists $cells $model]} {
            set inner [dict create]
            foreach port [dict get $cells $model ports] net $outer {
                dict set inner $port $net
            }
            lappend result {*}[flatten $cells $model $inner $here]
        } else {
            lappend result [list $here $outer $model $params]
        }
    }
    return $result
}

# ---------------------------------------------------------------- folding

# Junction areas and perimeters of a group of fingers as a dict:
# net -> {area perimeter}, summed over the fingers.
proc ::pq::fold::junctions {lines} {
    set result [dict create]
    foreach line $lines {
        lassign [instance $line] name nets model params
        foreach net [list [lindex $nets 0] [lindex $nets 2]] area_key {ad as} perimeter_key {pd ps} {
            foreach key [list $area_key $perimeter_key] {
                if {![dict exists $params $key]} {
                    error "fold: $name has no $key"
                }
            }
            set area      [value [dict get $params $area_key]]
            set perimeter [value [dict get $params $perimeter_key]]
            if {[dict exists $result $net]} {
                lassign [dict get $result $net] area_sum perimeter_sum
                set area      [expr {$area + $area_sum}]
                set perimeter [expr {$perimeter + $perimeter_sum}]
            }
            dict set result $net [list $area $perimeter]
        }
    }
    return $result
}

# Key of a four-terminal device: model, length, gate, bulk and the
# unordered drain and source.
proc ::pq::fold::key {nets model params} {
    lassign $nets drain gate source bulk
    set length [format %.6g [value [dict get $params l]]]
    return [list [string tolower $model] $length $gate $bulk [lsort [list $drain $source]]]
}

# Returns {netlist summary}. The netlist keeps the extracted subcircuit
# line and every capacitor; the summary is a dict of counts and totals.
proc ::pq::fold::fold {extracted schematic} {
    variable geometry
    set found [subcircuits $extracted]
    if {[dict size $found] != 1} {
        error "fold: the extraction must hold one subcircuit, not [dict size $found]"
    }
    set top [lindex [dict keys $found] 0]
    set cells [subcircuits $schematic]
    if {![dict exists $cells $top]} {
        error "fold: the schematic has no subcircuit $top"
    }

    # schematic devices by key
    set wanted [dict create]
    set paths {}
    foreach device [flatten $cells $top] {
        lassign $device path nets model params
        if {[llength $nets] != 4} {
            error "fold: $path is not a four-terminal device"
        }
        set device_key [key $nets $model $params]
        if {[dict exists $wanted $device_key]} {
            error "fold: $path and another device share terminals, model and length"
        }
        dict set wanted $device_key $device
        lappend paths [lindex $device 0]
    }

    # extracted fingers by key, capacitors kept in order
    set fingers [dict create]
    set capacitors {}
    set others {}
    set capacitance 0.0
    set count 0
    foreach line [dict get $found $top body] {
        set letter [string toupper [string index $line 0]]
        if {$letter eq "C"} {
            lappend capacitors $line
            set capacitance [expr {$capacitance + [value [lindex $line 3]]}]
        } elseif {$letter eq "X" || $letter eq "M"} {
            lassign [instance $line] name nets model params
            dict lappend fingers [key $nets $model $params] $line
            incr count
        } else {
            lappend others $line
        }
    }

    set body [dict create]
    set kept {}
    set devices 0
    dict for {device_key lines} $fingers {
        set folded 0
        if {[dict exists $wanted $device_key]} {
            lassign [dict get $wanted $device_key] path nets model params
            set width   [value [dict get $params w]]
            set groups  [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set copies  [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            set each    [expr {$width / $groups}]
            set exact   [expr {[llength $lines] == $groups * $copies}]
            foreach line $lines {
                set drawn [value [dict get [lindex [instance $line] 3] w]]
                if {abs($drawn - $each) > 1e-6 * $each} {
                    set exact 0
                }
            }
            if {$exact} {
                set extra {}
                dict for {name text} [lindex [instance [lindex $lines 0]] 3] {
                    if {$name ni $geometry} {
                        lappend extra $name=$text
                    }
                }
                set found_junctions [junctions $lines]
                set areas {}
                foreach net [list [lindex $nets 0] [lindex $nets 2]] area_key {ad as} perimeter_key {pd ps} {
                    lassign [dict get $found_junctions $net] area perimeter
                    lappend areas $area_key=[format %.6g [expr {$area / $copies}]]
                    lappend areas $perimeter_key=[format %.6g [expr {$perimeter / $copies}]]
                }
                lassign $areas drain_area drain_perimeter source_area source_perimeter
                dict set body $path [join [list $path {*}$nets $model \
                    w=[dict get $params w] l=[dict get $params l] ng=$groups m=$copies \
                    $drain_area $source_area $drain_perimeter $source_perimeter {*}$extra]]
                incr devices
                set folded 1
            }
        }
        if {!$folded} {
            lappend kept {*}$lines
        }
    }

    set header [lsearch -inline -regexp [split $extracted "\n"] {(?i)^\s*\.subckt\s}]
    set netlist [list $header]
    foreach path $paths {
        if {[dict exists $body $path]} {
            lappend netlist [dict get $body $path]
        }
    }
    lappend netlist {*}$kept {*}$others {*}$capacitors ".ends $top"
    set summary [dict create fingers $count devices $devices unfolded [llength $kept] \
        capacitors [llength $capacitors] capacitance $capacitance]
    return [list [join $netlist "\n"] $summary]
}

# ---------------------------------------------------------------- command

proc ::pq::fold::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/fold.tcl EXTRACTED SCHEMATIC OUTPUT"
        exit 2
    }
    lassign $argv extracted schematic output
    lassign [::pq::fold::fold [::pq::fold::slurp $extracted] [::pq::fold::slurp $schematic]] netlist summary
    set channel [open $output w]
    puts $channel "* [file tail $output], written by layout/fold.tcl from $extracted and $schematic"
    puts $channel $netlist
    close $channel
    dict with summary {
        puts [format "fold: %d fingers into %d devices, %d left as drawn; %d capacitors, %.4g pF" \
            $fingers $devices $unfolded $capacitors [expr {$capacitance * 1e12}]]
    }
    if {$unfolded} {
        puts stderr "fold: $unfolded fingers match no schematic device and are written as drawn"
    }
}
