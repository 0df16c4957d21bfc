# ------------------------------------------------------------------------------
# stress.test   device listing, raw waveforms and the worst margin
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tools]
package require pq::stress
package require pq::rawfile

set scratch [makeDirectory stress_scratch]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ASCII raw file of the nodes given, one list of values each, time first.
proc ascii_raw {path columns} {
    set names [dict keys $columns]
    set points [llength [dict get $columns [lindex $names 0]]]
    set channel [open $path w]
    puts $channel "Title: stress test\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [llength $names]\nNo. Points: $points\nVariables:"
    set i 0
    foreach name $names {
        puts $channel "\t$i\t$name\tvoltage"
        incr i
    }
    puts $channel "Values:"
    for {set p 0} {$p < $points} {incr p} {
        set first 1
        foreach name $names {
            set value [lindex [dict get $columns $name] $p]
            puts $channel [expr {$first ? " $p\t$value" : "\t$value"}]
            set first 0
        }
    }
    close $channel
    return $path
}

set listing [slurp [file join $here cases listing_two_devices.txt]]

# ---------------------------------------------------------------- listing

test listing-devices {two MOS devices with their ratings, the resistor left out} -body {
    set devices [::pq::stress::devices $listing]
    lmap device $devices {list [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device rating]}
} -result {{xtop.outp xtop.inp xtop.sp 1.5} {xtop.d1p xtop.g1p xtop.s1p 3.3}}

test listing-unknown-model {a device with a model that has no rating fails} -body {
    ::pq::stress::devices "  12 : n.x1.nfoo a b c 0 x1:mystery_psp w=1e-6"
} -returnCodes error -match glob -result {*no rating*}

test listing-empty {a listing with no MOS fails} -body {
    ::pq::stress::devices "nothing here"
} -returnCodes error -result {listing holds no MOS device}

# ---------------------------------------------------------------- worst margin

# lv device: |Vds| peaks at 1.40 V (margin 0.10); hv device: |Vgd| peaks at
# 3.0 - (-0.22) = 3.22 V (margin 0.08), so the hv device is worst.
proc waveforms {lv_drain hv_drain} {
    dict create time {0 1e-9 2e-9} \
        v(xtop.outp) $lv_drain v(xtop.inp) {0.5 0.6 0.4} v(xtop.sp) {0 0 0} \
        v(xtop.d1p) $hv_drain v(xtop.g1p) {0.8 3.0 0.7} v(xtop.s1p) {0 0 0}
}

test worst-hv {the hv device with the smaller margin is picked} -body {
    set raw [::pq::rawfile::read [ascii_raw [file join $scratch a.raw] \
        [waveforms {0.75 1.40 0.3} {1.2 -0.22 2.5}]]]
    set worst [::pq::stress::worst [::pq::stress::peaks $raw [::pq::stress::devices $listing]]]
    list [dict get $worst gate] [format %.3f [dict get $worst margin]]
} -result {xtop.g1p 0.080}

test worst-lv {with the values the other way round the lv device is picked} -body {
    set raw [::pq::rawfile::read [ascii_raw [file join $scratch b.raw] \
        [waveforms {0.75 1.45 0.3} {1.2 0.5 2.5}]]]
    set worst [::pq::stress::worst [::pq::stress::peaks $raw [::pq::stress::devices $listing]]]
    list [dict get $worst drain] [format %.3f [dict get $worst margin]]
} -result {xtop.outp 0.050}

test negative-margin {a peak past the rating gives a negative margin} -body {
    set raw [::pq::rawfile::read [ascii_raw [file join $scratch c.raw] \
        [waveforms {0.75 1.70 0.3} {1.2 0.5 2.5}]]]
    set worst [::pq::stress::worst [::pq::stress::peaks $raw [::pq::stress::devices $listing]]]
    format %.3f [dict get $worst margin]
} -result {-0.200}

test missing-node {a device node that the raw file lacks fails} -body {
    set columns [waveforms {0.75 1.40 0.3} {1.2 -0.2 2.5}]
    dict unset columns v(xtop.sp)
    set raw [::pq::rawfile::read [ascii_raw [file join $scratch d.raw] $columns]]
    ::pq::stress::peaks $raw [::pq::stress::devices $listing]
} -returnCodes error -result {no vector 'v(xtop.sp)' in the raw file}

# ---------------------------------------------------------------- raw files

test raw-binary {a binary raw file is read} -body {
    set path [file join $scratch e.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    puts -nonewline $channel [binary format q4 {0.0 0.25 1e-9 -0.5}]
    close $channel
    ::pq::rawfile::vector [::pq::rawfile::read $path] v(a)
} -result {0.25 -0.5}

test raw-binary-columns {only the wanted columns of a binary raw file are read} -body {
    set path [file join $scratch g.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n"
    puts -nonewline $channel [binary format q6 {0.0 0.25 -1.5 1e-9 -0.5 2.5}]
    close $channel
    set raw [::pq::rawfile::read $path {v(b)}]
    list [dict keys [dict get $raw vectors]] [::pq::rawfile::vector $raw v(b)]
} -result {{time v(b)} {-1.5 2.5}}

test raw-binary-missing-column {a wanted column that the file lacks fails} -body {
    ::pq::rawfile::read [file join $scratch g.raw] {v(c)}
} -returnCodes error -result {no vector 'v(c)' in the raw file}

test raw-binary-cut {a binary raw file cut short fails} -body {
    set path [file join $scratch f.raw]
    set channel [open $path wb]
    puts -nonewline $channel "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    puts -nonewline $channel [binary format q3 {0.0 0.25 1e-9}]
    close $channel
    ::pq::rawfile::read $path
} -returnCodes error -match glob -result {*bytes of data where 32 are needed}

test raw-missing {a raw file that is not there fails} -body {
    ::pq::rawfile::read [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such raw file}

removeDirectory stress_scratch
cleanupTests
