# ------------------------------------------------------------------------------
# rawfile.tcl   reader for ngspice raw files
# ------------------------------------------------------------------------------

# Returns a dict: title, plot, complex (0 or 1), points, names (lower case,
# in file order) and vectors (name -> list of values; complex values are
# {re im} pairs). Binary and ASCII files are read; only the first plot is.
# With a list of wanted names, a binary file gives only those vectors and
# the scale (time or frequency), which saves memory on large runs.

package provide pq::rawfile 1.0

namespace eval ::pq::rawfile {}

proc ::pq::rawfile::read {path {wanted ""}} {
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
        if {$wanted ne ""} {
            return [read_columns $path $data $names $wanted $complex $points $title $plot]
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

# Picks columns out of binary data row by row.
proc ::pq::rawfile::read_columns {path data names wanted complex points title plot} {
    set width [expr {$complex ? 2 : 1}]
    set row_bytes [expr {8 * $width * [llength $names]}]
    set columns [list 0]
    foreach name $wanted {
        set index [lsearch -exact $names [string tolower $name]]
        if {$index < 0} {
            error "no vector '[string tolower $name]' in the raw file"
        }
        if {$index ni $columns} {
            lappend columns $index
        }
    }
    set format ""
    set variables {}
    foreach index $columns {
        append format "@[expr {8 * $width * $index}]q$width "
        lappend variables value$index
    }
    set lists [dict create]
    for {set p 0} {$p < $points} {incr p} {
        set row [string range $data [expr {$p * $row_bytes}] [expr {($p + 1) * $row_bytes - 1}]]
        binary scan $row $format {*}$variables
        foreach index $columns {
            set value [set value$index]
            if {!$complex} {
                set value [lindex $value 0]
            }
            dict lappend lists $index $value
        }
    }
    set vectors [dict create]
    foreach index $columns {
        set list [dict get $lists $index]
        # Finite doubles print with digits and e only; nan and inf have an n.
        if {[lsearch -nocase -glob [concat {*}$list] *n*] >= 0} {
            error "$path: vector [lindex $names $index] holds a value that is not finite"
        }
        dict set vectors [lindex $names $index] $list
    }
    dict create title $title plot $plot complex $complex points $points \
        names $names vectors $vectors
}

# ---------------------------------------------------------------- run outputs

# The run folder of a post script: the one given, else $SIGNOFF_DIR.
proc ::pq::rawfile::run_folder {given script} {
    if {$given ne ""} {
        return $given
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$script: no folder given and SIGNOFF_DIR unset"
        exit 2
    }
    return $::env(SIGNOFF_DIR)
}

# Time and value lists of one waveform: equal lengths, numbers, time never
# running backwards.
proc ::pq::rawfile::check_waveform {times values} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "waveform is empty or its time and value lists differ in length"
    }
    set previous_time -Inf
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "waveform holds '$time $value', which is not a number"
        }
        if {$time < $previous_time} {
            error "waveform time runs backwards at $time s"
        }
        set previous_time $time
    }
}
