#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cells_spice.tcl   routed Verilog netlist as a standard-cell SPICE subcircuit
# ------------------------------------------------------------------------------

# tclsh flow/cells_spice.tcl NETLIST CELLS OUTPUT PORT...
#
# The subcircuit's ports are given in the order that its decks use, and must
# be exactly the module's ports. Cells whose SPICE holds no device (fill)
# are left out and named in the output's header.

package provide pq::cells_spice 1.0

namespace eval ::pq::cells_spice {}

# ---------------------------------------------------------------- cell library

# Subcircuits of a SPICE library: name -> {ports LIST lines LIST}, names in
# lower case. Continuation lines are joined.
proc ::pq::cells_spice::library {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "cells_spice: subcircuit $name has no .ends"
            }
            set name [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            set body {}
        } elseif {$first eq ".ends"} {
            if {$name eq ""} {
                error "cells_spice: .ends without .subckt"
            }
            dict set cells $name [dict create ports $ports lines $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        error "cells_spice: subcircuit $name has no .ends"
    }
    return $cells
}

# Device lines of a cell, comments and blank lines left out
proc ::pq::cells_spice::devices {cell} {
    set result {}
    foreach line [dict get $cell lines] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $ .}} {
            continue
        }
        lappend result $line
    }
    return $result
}

# ---------------------------------------------------------------- verilog

proc ::pq::cells_spice::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    set result {}
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|[().,;=\[\]:{}]|\S}
    foreach token [regexp -all -inline $pattern $text] {
        # an escaped name stands for itself without its backslash
        if {[string index $token 0] eq "\\"} {
            set token [string range $token 1 end]
        } elseif {![regexp {^[A-Za-z_0-9().,;=\[\]:{}']} $token]} {
            error "cells_spice: unexpected character '$token'"
        }
        lappend result $token
    }
    return $result
}

# One structural module: {name NAME ports LIST instances LIST assigns LIST},
# each instance {cell NAME name NAME pins DICT}.
proc ::pq::cells_spice::module {text} {
    set tokens [tokens $text]
    set position 0
    set next {{} {
        upvar tokens tokens position position
        if {$position >= [llength $tokens]} {
            error "cells_spice: the netlist ends inside a statement"
        }
        set token [lindex $tokens $position]
        incr position
        return $token
    }}
    set expect {{wanted} {
        upvar tokens tokens position position
        if {$position >= [llength $tokens]} {
            error "cells_spice: the netlist ends inside a statement"
        }
        set token [lindex $tokens $position]
        if {$token ne $wanted} {
            error "cells_spice: expected '$wanted', found '$token' (token $position)"
        }
        incr position
    }}
    # a net: a name with an optional bit select
    set net {{} {
        upvar tokens tokens position position
        set token [lindex $tokens $position]
        if {![regexp {^[A-Za-z_]} $token] || $token in {( ) , ; .}} {
            error "cells_spice: expected a net, found '$token' (token $position)"
        }
        incr position
        if {[lindex $tokens $position] eq "\["} {
            set bit [lindex $tokens [expr {$position + 1}]]
            if {![string is digit -strict $bit] || [lindex $tokens [expr {$position + 2}]] ne "\]"} {
                error "cells_spice: bad bit select on $token"
            }
            append token "\[$bit\]"
            incr position 3
        }
        return $token
    }}

    while {$position < [llength $tokens] && [lindex $tokens $position] ne "module"} {
        incr position
    }
    if {$position >= [llength $tokens]} {
        error "cells_spice: no module in the netlist"
    }
    incr position
    set name [apply $next]
    set ports {}
    apply $expect "("
    while {1} {
        lappend ports [apply $net]
        if {[lindex $tokens $position] ne ","} {
            break
        }
        incr position
    }
    apply $expect ")"
    apply $expect ";"

    set instances {}
    set assigns {}
    set ended 0
    while {$position < [llength $tokens]} {
        set word [apply $next]
        switch -- $word {
            endmodule {
                set ended 1
                break
            }
            input - output - inout - wire {
                if {[lindex $tokens $position] eq "\["} {
                    error "cells_spice: buses are not supported ($word [lrange $tokens $position [expr {$position + 5}]])"
                }
                while {[apply $next] ne ";"} {}
            }
            assign {
                set left [apply $net]
                apply $expect "="
                set right [apply $net]
                apply $expect ";"
                lappend assigns [list $left $right]
            }
            default {
                set cell $word
                set instance [apply $next]
                apply $expect "("
                set pins [dict create]
                while {[lindex $tokens $position] ne ")"} {
                    apply $expect "."
                    set pin [apply $next]
                    apply $expect "("
                    if {[lindex $tokens $position] eq ")"} {
                        set connection ""
                    } else {
                        set connection [apply $net]
                    }
                    apply $expect ")"
                    if {[dict exists $pins $pin]} {
                        error "cells_spice: pin $pin of $instance connected twice"
                    }
                    dict set pins $pin $connection
                    if {[lindex $tokens $position] eq ","} {
                        incr position
                    }
                }
                apply $expect ")"
                apply $expect ";"
                lappend instances [dict create cell $cell name $instance pins $pins]
            }
        }
    }
    if {!$ended} {
        error "cells_spice: no endmodule"
    }
    return [dict create name $name ports $ports instances $instances assigns $assigns]
}

# ---------------------------------------------------------------- subcircuit

proc ::pq::cells_spice::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc ::pq::cells_spice::subcircuit {netlist cells order} {
    set module  [module $netlist]
    set library [library $cells]
    set name    [dict get $module name]

    if {[lsort [dict get $module ports]] ne [lsort $order]} {
        error "cells_spice: ports [lsort $order] given, the module has [lsort [dict get $module ports]]"
    }

    # assigned nets share one node, a port's name where there is one
    set alias [dict create]
    foreach pair [dict get $module assigns] {
        lassign $pair left right
        foreach net {left right} {
            while {[dict exists $alias [set $net]]} {
                set $net [dict get $alias [set $net]]
            }
        }
        if {$left eq $right} {
            continue
        }
        if {$right in [dict get $module ports]} {
            if {$left in [dict get $module ports]} {
                error "cells_spice: ports $left and $right are joined"
            }
            dict set alias $left $right
        } else {
            dict set alias $right $left
        }
    }

    set nodes [dict create]
    set node {{net} {
        upvar alias alias nodes nodes
        while {[dict exists $alias $net]} {
            set net [dict get $alias $net]
        }
        set spice [::pq::cells_spice::spice_name $net]
        if {[dict exists $nodes $spice] && [dict get $nodes $spice] ne $net} {
            error "cells_spice: nets $net and [dict get $nodes $spice] both become $spice"
        }
        dict set nodes $spice $net
        return $spice
    }}

    set ports {}
    foreach port $order {
        lappend ports [apply $node $port]
    }

    set lines {}
    set used [dict create]
    set dropped [dict create]
    set open {}
    set names [dict create]
    foreach instance [dict get $module instances] {
        set cell [string tolower [dict get $instance cell]]
        set instance_name [dict get $instance name]
        if {![dict exists $library $cell]} {
            error "cells_spice: cell [dict get $instance cell] ($instance_name) is not in the library"
        }
        set entry [dict get $library $cell]
        set pins [dict create]
        dict for {pin net} [dict get $instance pins] {
            dict set pins [string tolower $pin] $net
        }
        foreach pin [dict keys $pins] {
            if {$pin ni [string tolower [dict get $entry ports]]} {
                error "cells_spice: $cell has no pin $pin ($instance_name)"
            }
        }
        if {![llength [devices $entry]]} {
            dict incr dropped $cell
            continue
        }
        set spice [spice_name X$instance_name]
        if {[dict exists $names $spice]} {
            error "cells_spice: instances $instance_name and [dict get $names $spice] both become $spice"
        }
        dict set names $spice $instance_name
        set connections {}
        foreach pin [dict get $entry ports] {
            set key [string tolower $pin]
            if {[dict exists $pins $key] && [dict get $pins $key] ne ""} {
                lappend connections [apply $node [dict get $pins $key]]
            } else {
                set dangling [spice_name ${instance_name}_$pin]
                lappend connections $dangling
                lappend open $dangling
            }
        }
        lappend lines "$spice [join $connections] $cell"
        dict set used $cell 1
    }

    set header {}
    if {[dict size $dropped]} {
        set counts {}
        dict for {cell count} $dropped {
            lappend counts "$cell ($count)"
        }
        lappend header "* cells with no device, left out: [join $counts {, }]"
    }
    if {[llength $open]} {
        lappend header "* pins left open: [join $open]"
    }
    set text [join $header "\n"]
    if {$text ne ""} {
        append text "\n\n"
    }
    append text ".subckt $name [join $ports]\n[join $lines "\n"]\n.ends $name\n"
    foreach cell [lsort [dict keys $used]] {
        set entry [dict get $library $cell]
        append text "\n.subckt $cell [join [dict get $entry ports]]\n"
        append text "[join [devices $entry] "\n"]\n.ends $cell\n"
    }
    return $text
}

# ---------------------------------------------------------------- command

proc ::pq::cells_spice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::pq::cells_spice::main {netlist cells output order} {
    set text [subcircuit [read_text $netlist] [read_text $cells] $order]
    set banner [string repeat - 78]
    set channel [open $output w]
    puts $channel "* $banner"
    puts $channel "* [file tail $output]   routed netlist in the kit's standard cells"
    puts $channel "* $banner"
    puts $channel "* Generated by flow/cells_spice.tcl from [file tail $netlist]; not edited by hand.\n"
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh flow/cells_spice.tcl NETLIST CELLS OUTPUT PORT..."
        exit 2
    }
    if {[catch {::pq::cells_spice::main {*}[lrange $argv 0 2] [lrange $argv 3 end]} message]} {
        puts stderr $message
        exit 1
    }
}
