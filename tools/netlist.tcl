# ------------------------------------------------------------------------------
# netlist.tcl   subcircuit headers and renames in SPICE text
# ------------------------------------------------------------------------------

package provide pq::netlist 1.0

namespace eval ::pq::netlist {}

# ---------------------------------------------------------------- headers

# The .subckt line of one subcircuit with its continuation lines joined,
# or "" where the text does not define it. SPICE names ignore case.
proc ::pq::netlist::header {text name} {
    set lines [split $text "\n"]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]
                || ![string equal -nocase $found $name]} {
            continue
        }
        set header [string trim $line]
        while {[regexp {^\s*\+(.*)$} [lindex $lines [incr index]] -> more]} {
            append header " " [string trim $more]
        }
        return $header
    }
    return ""
}

# Port names of a header, in order and in lower case, without parameters.
proc ::pq::netlist::ports {header} {
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports [string tolower $word]
    }
    return $ports
}

# ---------------------------------------------------------------- renames

# Replaces whole words (old new ...) on every line that is neither a
# comment nor a file reference, and returns the text and the count of words
# replaced.
proc ::pq::netlist::rename {text map} {
    set count 0
    set result {}
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*(\*|\.inc|\.lib)} $line]} {
            foreach {old new} $map {
                incr count [regsub -all -nocase "\\m$old\\M" $line $new line]
            }
        }
        lappend result $line
    }
    list [join $result "\n"] $count
}
