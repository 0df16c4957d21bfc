#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# skew_bench.tcl   psat and vreg at the lv/hv MOS skews
# ------------------------------------------------------------------------------

# A signoff corner sets one process for both MOS families, while the kit's
# lv and hv libraries have corners of their own. At the slow and fast corners
# this bench moves one family's library line in the header to the other
# extreme, which gives both skews (lv ff with hv ss, lv ss with hv ff) at that
# corner's supply, temperature and passives.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files

namespace eval ::skew {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable nominal_tap 0.75
    variable opposite {ss ff ff ss}
    variable library {^\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_(\w\w)(?:_\w+)?\s*$}
}

# ---------------------------------------------------------------- headers

# The header with one family's MOS library moved to the opposite extreme,
# once for each family, as a dict from the skew's name (lvff_hvss) to its
# header text.
proc ::skew::headers {header} {
    variable opposite
    variable library
    set lines [split $header "\n"]
    set found [dict create]
    set index 0
    foreach line $lines {
        if {[regexp $library [string trim $line] -> family process]} {
            if {[dict exists $found $family]} {
                error "two $family MOS library lines"
            }
            dict set found $family [list $index $process]
        }
        incr index
    }
    foreach family {lv hv} {
        if {![dict exists $found $family]} {
            error "no $family MOS library line"
        }
    }
    set lv [lindex [dict get $found lv] 1]
    set hv [lindex [dict get $found hv] 1]
    if {$lv ne $hv || ![dict exists $opposite $lv]} {
        error "MOS libraries at lv $lv and hv $hv; the skews start from both at ss or both at ff"
    }

    set result [dict create]
    foreach moved {lv hv} {
        set index [lindex [dict get $found $moved] 0]
        set line [regsub {mos_\w\w} [lindex $lines $index] "mos_[dict get $opposite $lv]"]
        set processes [dict create lv $lv hv $hv]
        dict set processes $moved [dict get $opposite $lv]
        dict set result "lv[dict get $processes lv]_hv[dict get $processes hv]" \
            [join [lreplace $lines $index $index $line] "\n"]
    }
    return $result
}

# The MOS library lines of a header, lv first.
proc ::skew::library_lines {header} {
    variable library
    set result {}
    foreach family {lv hv} {
        foreach line [split $header "\n"] {
            if {[regexp $library [string trim $line] -> found] && $found eq $family} {
                lappend result [string trim $line]
            }
        }
    }
    return $result
}

# ---------------------------------------------------------------- decks

# A deck from a bench file: its title line, the header and the cells, then
# the rest with $ROOT set.
proc ::skew::deck {text header netlist} {
    variable root
    set body [lassign [split $text "\n"] title]
    join [list $title [string trimright $header "\n"] ".include $netlist" \
        [string map [list {$ROOT} $root] [join $body "\n"]]] "\n"
}

# ---------------------------------------------------------------- figures

proc ::skew::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}
}

# The last value of each 'name = number' line, finite numbers only.
proc ::skew::figures {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
        if {[finite $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# The bench's figures, each the worst over the skews, from a dict of each
# skew's figures (vd_drv_v, tap_error_v, stress_margin_v, pout_dbm, pae_pct).
proc ::skew::worst {results} {
    variable nominal_tap
    if {[dict size $results] == 0} {
        error "no skew to judge"
    }
    set vd_drv 0.0
    set margin Inf
    set pout Inf
    set pae Inf
    dict for {skew figures} $results {
        foreach name {vd_drv_v tap_error_v stress_margin_v pout_dbm pae_pct} {
            if {![dict exists $figures $name]} {
                error "$skew has no $name"
            }
        }
        set vd_drv [expr {max($vd_drv, abs([dict get $figures vd_drv_v] - $nominal_tap), [dict get $figures tap_error_v])}]
        set margin [expr {min($margin, [dict get $figures stress_margin_v])}]
        set pout   [expr {min($pout, [dict get $figures pout_dbm])}]
        set pae    [expr {min($pae, [dict get $figures pae_pct])}]
    }
    set worst [dict create skew_vd_drv_v $vd_drv skew_stress_margin_v $margin skew_pout_dbm $pout skew_pae_pct $pae]
    return $worst
}

# ---------------------------------------------------------------- runs

# A process in a folder, its output in a log. Closing the pipeline waits for
# the process and raises an error on a non-zero exit status.
proc ::skew::start {folder command log} {
    set here [pwd]
    cd $folder
    set channel [open |[list {*}$command >& $log] w]
    cd $here
    return $channel
}

proc ::skew::finish {channel} {
    if {[catch {close $channel} message]} {
        return $message
    }
    return ""
}

# ngspice's batch mode can carry on past a failed analysis, so its log is
# read for errors as well as its exit status. Its warnings are left out,
# because a skewed operating point often starts with a singular matrix that
# gmin stepping then resolves.
proc ::skew::log_errors {text} {
    set result {}
    foreach line [regexp -all -inline -nocase -line {^.*(?:\merror\M|aborted|singular matrix|timestep too small).*$} $text] {
        if {![regexp -nocase {^\s*warning\M} $line]} {
            lappend result $line
        }
    }
    return $result
}

proc ::skew::fail {message} {
    puts stderr "skew_bench.tcl: $message"
    exit 1
}

proc ::skew::main {} {
    global env
    variable root

    ::pq::files::require_env skew_bench.tcl {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP}
    puts "skews at $env(SIGNOFF_CORNER): $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
    if {[catch {headers [::pq::files::read_text $env(SIGNOFF_HEADER)]} headers]} {
        fail "$env(SIGNOFF_HEADER): $headers"
    }

    # decks
    set runs {}
    dict for {skew header} $headers {
        foreach bench {psat vreg} {
            set folder [file join $env(SIGNOFF_DIR) $skew $bench]
            file mkdir $folder
            foreach old [glob -nocomplain -directory $folder *.raw *.log] {
                file delete $old
            }
            ::pq::files::write_text [file join $folder $bench.sp] "[deck \
                [::pq::files::read_text [file join $root bench $bench.sp]] $header $env(SIGNOFF_NETLIST)]\n"
            foreach line [library_lines $header] {
                puts "$skew $bench: $line"
            }
            lappend runs $skew $bench $folder
        }
    }

    # simulations, all at once
    set channels {}
    foreach {skew bench folder} $runs {
        lappend channels [start $folder [list ngspice -b $bench.sp] $bench.log]
    }
    set failures {}
    foreach channel $channels {skew bench folder} $runs {
        set status [finish $channel]
        set log [file join $folder $bench.log]
        if {$status ne ""} {
            set said [regexp -all -inline -line {^\S.*$} [::pq::files::read_text $log]]
            set last [lindex [lsearch -all -inline -not -regexp $said {^ngspice\S* done}] end]
            lappend failures "$skew $bench: ngspice failed ($status), last saying '$last'; see $log"
        } elseif {[llength [set errors [log_errors [::pq::files::read_text $log]]]]} {
            lappend failures "$skew $bench: [lindex $errors 0]; see $log"
        }
    }
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }

    # psat's post scripts on each psat run
    set tclsh [info nameofexecutable]
    set posts {}
    foreach {skew bench folder} $runs {
        if {$bench ne "psat"} {
            continue
        }
        foreach script {post_stress post_harmonics} {
            set log [file join $folder $script.log]
            lappend posts [start $folder [list $tclsh [file join $root bench $script.tcl] psat.raw $folder] $log] \
                $skew $script $log
        }
    }
    foreach {channel skew script log} $posts {
        set status [finish $channel]
        if {$status ne ""} {
            lappend failures "$skew $script: $status; see $log"
        }
    }
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }

    # figures of each skew
    set results [dict create]
    foreach {skew bench folder} $runs {
        set logs [list [file join $folder $bench.log]]
        if {$bench eq "psat"} {
            lappend logs [file join $folder post_stress.log] [file join $folder post_harmonics.log]
        }
        foreach log $logs {
            dict for {name value} [figures [::pq::files::read_text $log]] {
                dict set results $skew $name $value
            }
        }
    }
    if {[catch {worst $results} worst]} {
        fail $worst
    }

    puts [format "%-10s %10s %10s %10s %10s %8s %9s" skew "VD_DRV" "tap error" margin Pout PAE H3]
    dict for {skew figures} $results {
        set h3 [expr {[dict exists $figures h3_dbc] ? [format "%.2f dBc" [dict get $figures h3_dbc]] : "none"}]
        puts [format "%-10s %8.4f V %8.4f V %8.4f V %6.2f dBm %6.2f %% %9s" $skew \
            [dict get $figures vd_drv_v] [dict get $figures tap_error_v] [dict get $figures stress_margin_v] \
            [dict get $figures pout_dbm] [dict get $figures pae_pct] $h3]
    }
    dict for {name value} $worst {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::skew::main
}
