# ------------------------------------------------------------------------------
# files.tcl   text files and the command benches' environment
# ------------------------------------------------------------------------------

namespace eval ::pq::files {}

proc ::pq::files::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::pq::files::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A command bench runs only under signoff, which sets these variables.
proc ::pq::files::require_env {script names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "$script: $name unset; run it through signoff"
            exit 2
        }
    }
}

package provide pq::files 1.0
