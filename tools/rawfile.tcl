# ------------------------------------------------------------------------------
# rawfile.tcl   reader for ngspice raw files
# ------------------------------------------------------------------------------

# Returns a dict: title, plot, complex (0 or 1), points, names (lower case,
# in file order) and vectors (name -> list of values; complex values are
# {re im} pairs). Binary and ASCII files are read; only the first plot is.

package provide pq::rawfile 1.0

namespace eval ::pq::rawfile {}

proc ::pq::rawfile::read {path} {
    if {![file exists $path]} {
        error "$path: no such raw file"
    }
    set channel [open $path rb]
    set header {}
    set title ""
    set plot ""
    set flags real
    set count ""
    set points ""
    set names {}
    set mode ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^Title:\s*(.*)$} $line -> title]} {
        } elseif {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
        } elseif {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
        } elseif {[regexp {^Variables:} $line]} {
            if {$count eq ""} {
                close $channel
                error "$path: variables before their count"
            }
            for {set i 0} {$i < $count} {incr i} {
                if {[gets $channel line] < 0} {
                    close $channel
                    error "$path: variable list is cut off"
                }
                set words [regexp -all -inline {\S+} $line]
                if {[llength $words] < 3 || [lindex $words 0] != $i} {
                    close $channel
                    error "$path: bad variable line '$line'"
                }
                lappend names [string tolower [lindex $words 1]]
            }
        } elseif {[regexp {^Binary:} $line]} {
            set mode binary
            break
        } elseif {[regexp {^Values:} $line]} {
            set mode ascii
            break
        }
    }
    if {$mode eq "" || $count eq "" || $points eq "" || [llength $names] != $count} {
        close $channel
        error "$path: header is incomplete"
    }
    set complex [expr {[string match *complex* $flags] ? 1 : 0}]
    set width [expr {$complex ? 2 : 1}]
    if {$mode eq "binary"} {
        set data [::read $channel]
        close $channel
        set expected [expr {8 * $width * $count * $points}]
        if {[string length $data] < $expected} {
            error "$path: [string length $data] bytes of data where $expected are needed"
        }
        binary scan $data q[expr {$width * $count * $points}] values
    } else {
        set text [::read $channel]
        close $channel
        set tokens [regexp -all -inline {[^\s,]+} $text]
        set record [expr {1 + $width * $count}]
        if {[llength $tokens] < $record * $points} {
            error "$path: data is cut off"
        }
        set values {}
        for {set p 0} {$p < $points} {incr p} {
            set at [expr {$p * $record}]
            if {[lindex $tokens $at] != $p} {
                error "$path: point $p is missing"
            }
            lappend values {*}[lrange $tokens [expr {$at + 1}] [expr {$at + $record - 1}]]
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number"
            }
        }
    }
    if {[lsearch -nocase -glob $values *nan*] >= 0 || [lsearch -nocase -glob $values *inf*] >= 0} {
        error "$path: data holds a value that is not finite"
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    set stride [expr {$width * $count}]
    for {set v 0} {$v < $count} {incr v} {
        set name [lindex $names $v]
        set list {}
        if {$complex} {
            for {set p 0} {$p < $points} {incr p} {
                set at [expr {$p * $stride + 2 * $v}]
                lappend list [lrange $values $at [expr {$at + 1}]]
            }
        } else {
            for {set p 0} {$p < $points} {incr p} {
                lappend list [lindex $values [expr {$p * $stride + $v}]]
            }
        }
        dict set vectors $name $list
    }
    dict create title $title plot $plot complex $complex points $points \
        names $names vectors $vectors
}

proc ::pq::rawfile::vector {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw vectors $name]} {
        error "no vector '$name' in the raw file"
    }
    dict get $raw vectors $name
}
