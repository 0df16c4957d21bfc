# ------------------------------------------------------------------------------
# passivity.test   transformers alone: I - S^H S and the inductance matrix
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tools]
package require pq::passivity
package require pq::stability
package require pq::rawfile

set scratch [makeDirectory passivity_scratch]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Terminal names of a subcircuit, continuation lines included.
proc terminals {path cell} {
    set text [string map {"\n+" " "} [slurp $path]]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
            && [string equal -nocase [lindex $words 1] $cell]} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    error "$path holds no subcircuit $cell"
}

# Runs the cell alone with a port on every terminal but VSS, from 0.1 to
# 20 GHz: 1 A of AC current into one port at a time, every other port open,
# gives the impedance matrix, and from it S to 50 ohm. Returns the lowest
# eigenvalue of I - S^H S and the simulator's complaints about inductance
# matrices. ngspice's .sp analysis is not used here because its run time
# grows steeply past six ports.
proc passivity {cell files} {
    global scratch env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set ports [terminals [lindex $files end] $cell]
    set deck [file join $scratch $cell.sp]
    set channel [open $deck w]
    puts $channel "passivity of $cell"
    puts $channel ".lib [file join $models cornerCAP.lib] cap_typ"
    puts $channel ".lib [file join $models cornerRES.lib] res_typ"
    puts $channel ".lib [file join $models cornerMOShv.lib] mos_tt"
    foreach file $files {
        puts $channel ".include $file"
    }
    set nodes {}
    set probes {}
    set count 0
    foreach port $ports {
        if {[string equal -nocase $port VSS]} {
            lappend nodes 0
            continue
        }
        incr count
        lappend nodes n$count
        lappend probes v(n$count)
        # 1 Gohm gives every terminal a DC path
        puts $channel "I$count 0 n$count dc 0 ac 0\nRdc$count n$count 0 1G"
    }
    puts $channel "X1 $nodes $cell"
    puts $channel ".control\nset num_threads=1"
    for {set k 1} {$k <= $count} {incr k} {
        file delete -force [file join $scratch ${cell}_$k.raw]
        puts $channel "alter i$k acmag = 1\nac dec 40 0.1e9 20e9"
        puts $channel "write [file join $scratch ${cell}_$k.raw] $probes\nalter i$k acmag = 0"
    }
    puts $channel ".endc\n.end"
    close $channel
    # rppd is an OSDI model, loaded from a start-up file beside the deck
    set init [open [file join $scratch .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi r3_cmc.osdi]"
    puts $init "osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi psp103.osdi]"
    close $init
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $cell: $log"
    }

    set columns {}
    for {set k 1} {$k <= $count} {incr k} {
        set raw [::pq::rawfile::read [file join $scratch ${cell}_$k.raw]]
        set frequencies [lmap value [::pq::rawfile::vector $raw frequency] {lindex $value 0}]
        lappend columns [lmap probe $probes {::pq::rawfile::vector $raw $probe}]
    }
    set matrices {}
    for {set p 0} {$p < [llength $frequencies]} {incr p} {
        set z {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [lindex $columns $j $i $p]
            }
            lappend z $row
        }
        lappend matrices [::pq::stability::z_to_s $z 50.0]
    }
    set network [dict create ports $count z0 50.0 frequencies $frequencies matrices $matrices]
    set complaints [regexp -all -inline -line {.*not positive definite.*} $log]
    dict create lowest [dict get [::pq::passivity::lowest $network] eigenvalue] \
        complaints $complaints ports $count
}

# ---------------------------------------------------------------- eigenvalues

test hermitian-known {eigenvalues of a Hermitian matrix worked by hand} -body {
    # [[2, j], [-j, 2]] has eigenvalues 1 and 3
    lmap value [::pq::passivity::hermitian_eigenvalues {{{2 0} {0 1}} {{0 -1} {2 0}}}] {
        format %.9f $value
    }
} -result {1.000000000 3.000000000}

test attenuator-passive {a matched 6 dB attenuator leaves 0.75} -body {
    set network [dict create ports 2 z0 50.0 frequencies {1e9} \
        matrices [list {{{0 0} {0.5 0}} {{0.5 0} {0 0}}}]]
    format %.6f [dict get [::pq::passivity::lowest $network] eigenvalue]
} -result {0.750000}

test amplifier-active {a two-port with gain has a negative eigenvalue} -body {
    set network [dict create ports 2 z0 50.0 frequencies {1e9 2e9} \
        matrices [list {{{0 0} {0.1 0}} {{0.5 0} {0 0}}} {{{0 0} {0.1 0}} {{0 2} {0 0}}}]]
    set result [::pq::passivity::lowest $network]
    list [format %.6f [dict get $result eigenvalue]] [dict get $result frequency]
} -result {-3.000000 2e9}

# ---------------------------------------------------------------- circuits

test planted-indefinite {one primary coupled to four uncoupled secondaries is refused} -body {
    set result [passivity indefinite_split [list [file join $here cases indefinite_split.sp]]]
    expr {[llength [dict get $result complaints]] > 0 || [dict get $result lowest] < -1e-6}
} -result 1

test planted-indefinite-windings {the same transformer with winding capacitance is refused} -body {
    set result [passivity indefinite_split_windings [list [file join $here cases indefinite_split_windings.sp]]]
    expr {[llength [dict get $result complaints]] > 0 || [dict get $result lowest] < -1e-6}
} -result 1

# pq_comb carries the tuning switches, open with TUNE and TUNE_B at 0 V.
foreach {cell leaves} [list pq_split {} pq_comb [list [file join $root build netlist pq_tsw.spice]]] {
    test passive-$cell "$cell alone has I - S^H S >= 0 and a positive-definite inductance matrix" -body {
        set result [passivity $cell [list [file join $root design pq_coil.sp] {*}$leaves \
            [file join $root design $cell.sp]]]
        list [dict get $result complaints] [expr {[dict get $result lowest] >= -1e-6}]
    } -result {{} 1}
}

removeDirectory passivity_scratch
cleanupTests
