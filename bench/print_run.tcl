#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# print_run.tcl   summary of a user run
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "print_run.tcl: $message"
    exit 1
}

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files

proc slurp {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    ::pq::files::read_text $path
}

set benches {mu pout wake model gain psat pdown vreg kick}
lassign $argv bench folder
if {$bench ni $benches || $folder eq ""} {
    puts stderr "usage: print_run.tcl [join $benches |] FOLDER"
    exit 2
}

proc figure {name} {
    global figures point
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "the run in $point prints no $name"
    }
    dict get $figures $name
}

proc unit {name} {
    foreach {suffix unit} {_dbm dBm _dbc dBc _db dB _pct % _ma mA _ua uA _mhz MHz _ns ns _deg deg _v V} {
        if {[string match *$suffix $name]} {
            return $unit
        }
    }
    return ""
}

# Each point of a run of signoff sim has a folder of its own, named after
# the corner and its conditions. Without --at, a bench whose rows ask for
# the half-power mode at this corner runs it beside the full-power mode, and
# each point is printed in turn.
set points [lsort [glob -nocomplain -type d -directory $folder *]]
if {![llength $points]} {
    fail "$folder holds no run"
}
foreach point $points {
    if {$point ne [lindex $points 0]} {
        puts ""
    }

    # ---------------------------------------------------------------- conditions

    # Plain decks carry the corner in run.sp, command benches in header.spice;
    # a command bench may write a run.sp of its own that only includes it.
    set header ""
    foreach name {header.spice run.sp} {
        if {[file exists [file join $point $name]]} {
            set header [slurp [file join $point $name]]
            break
        }
    }
    set condition [dict create]
    foreach {key pattern} {
        lv    {cornerMOSlv\.lib\s+mos_(\w+)}
        hv    {cornerMOShv\.lib\s+mos_(\w+)}
        res   {cornerRES\.lib\s+res_(\w+)}
        temp  {^\.temp\s+(\S+)}
        vdd   {^\.param\s+vdd\s*=\s*(\S+)}
    } {
        if {![regexp -line -nocase $pattern $header - value]} {
            fail "no $key in the run's deck or header in $point"
        }
        dict set condition $key $value
    }
    set process [dict get $condition lv]
    if {[dict get $condition hv] ne $process} {
        set process "lv [dict get $condition lv], hv [dict get $condition hv]"
    }
    # signoff's own .param half comes first in run.sp, ahead of the deck's
    # default, and a run without it is in the full-power mode.
    set mode "full-power mode"
    if {[regexp -line -nocase {^\.param\s+half\s*=\s*(\S+)} $header - half]} {
        if {![string is double -strict $half] || ($half != 0 && $half != 1)} {
            fail "half is '$half' in the run's deck or header in $point"
        }
        if {$half == 1} {
            set mode "half-power mode"
        }
    }
    set view "schematic core"
    if {[file exists [file join $point cells.spice]] &&
            [regexp -line {^\*.*pq_core, extracted} [slurp [file join $point cells.spice]]]} {
        set view "extracted core"
    }
    set ran [format "ran: %s at %s (%s, %s V, %s C, passives %s, %s), %s; run folder %s" \
        $bench [file tail $point] $process [dict get $condition vdd] [dict get $condition temp] \
        [dict get $condition res] $mode $view $point]

    # ---------------------------------------------------------------- figures

    set figures [dict create]
    foreach name {run.log post.log command.log} {
        set path [file join $point $name]
        if {[file exists $path]} {
            foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} [slurp $path]] {
                dict set figures $key $value
            }
        }
    }

    # ---------------------------------------------------------------- mu

    if {$bench eq "mu"} {
        foreach run {deg nodeg} {
            slurp [file join $point mu_curve_$run.txt]
        }
        puts -nonewline [slurp [file join $point mu_table.txt]]
        puts "mu against frequency to 30 GHz: [file join $point mu_curve_deg.txt] and mu_curve_nodeg.txt"
        puts $ran
        continue
    }

    # ---------------------------------------------------------------- pout

    if {$bench eq "pout"} {
        set rows {}
        foreach line [split [slurp [file join $point pout_sweep.txt]] "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0 || [lindex $words 0] eq "pin_dbm"} {
                continue
            }
            if {[llength $words] != 5 || [lsearch -not -exact [lmap word $words {string is double -strict $word}] 1] >= 0} {
                fail "pout_sweep.txt: bad line '$line'"
            }
            lappend rows $words
        }
        if {[llength $rows] != 34} {
            fail "pout_sweep.txt holds [llength $rows] steps where 34 are expected"
        }

        # full drive is 0 dBm available; the sweep goes on to +3 dBm
        set full {}
        set largest [lindex $rows 0]
        set efficient [lindex $rows 0]
        foreach row $rows {
            if {abs([lindex $row 0]) < 1e-6} {
                set full $row
            }
            if {[lindex $row 1] > [lindex $largest 1]} {
                set largest $row
            }
            if {[lindex $row 3] > [lindex $efficient 3]} {
                set efficient $row
            }
        }
        if {$full eq ""} {
            fail "pout_sweep.txt has no step at 0 dBm"
        }
        set pin_gain [lindex $rows 0 0]

        puts "pout: available input power from -30 to +3 dBm at 2.44 GHz"
        puts [format "  Pout at full drive (0 dBm)      %7.2f dBm, PAE %.1f %%, IDD %.1f mA" \
            [lindex $full 1] [lindex $full 3] [lindex $full 4]]
        puts [format "  largest Pout (at %+.0f dBm)        %7.2f dBm" [lindex $largest 0] [lindex $largest 1]]
        puts [format "  P1dB, output                    %7.2f dBm" [figure p1db_dbm]]
        puts [format "  largest PAE (at %+.0f dBm)         %7.2f %%" [lindex $efficient 0] [lindex $efficient 3]]
        puts [format "  small-signal gain (at %+.0f dBm)  %7.2f dB" $pin_gain [figure gain_small_db]]
        if {[dict exists $figures idd_8dbm_ma]} {
            puts [format "  IDD at 8 dBm output             %7.2f mA, PAE %.1f %%" \
                [figure idd_8dbm_ma] [figure pae_8dbm_pct]]
        } elseif {[regexp -line {^pout_8dbm: the sweep stays below 8 dBm} [slurp [file join $point run.log]]]} {
            puts "  IDD at 8 dBm output             not reached"
        } else {
            fail "the run in $point prints neither idd_8dbm_ma nor that it stays below 8 dBm"
        }
        puts [format "%9s %9s %8s %7s %9s" "Pin dBm" "Pout dBm" "gain dB" "PAE %" "IDD mA"]
        foreach row $rows {
            lassign $row pin pout gain pae idd
            puts [format "%9.1f %9.2f %8.2f %7.2f %9.2f" $pin $pout $gain $pae $idd]
        }
        puts $ran
        continue
    }

    # ---------------------------------------------------------------- wake

    if {$bench eq "wake"} {
        puts "wake: EN edge with the carrier at full drive, the sequencer in d_cosim"
        puts [format "  EN edge to envelope within 0.5 dB   %8.2f ns (at most 300)" [figure t_settle_ns]]
        puts [format "  envelope error at READY             %8.3f dB" [figure ready_error_db]]
        puts [format "  drift after EN + 300 ns             %8.3f dB" [figure drift_db]]
        puts [format "  Pout after wake-up                  %8.2f dBm" [figure pout_dbm]]
        puts [format "  driver's largest |Vds|              %8.3f V (lv rating 1.5)" [figure drv_vds_peak_v]]
        puts [format "  driver's tap, largest after drv_en  %8.3f V" [figure tap_peak_v]]
        puts "  envelope table: [file join $point wake_envelope.txt]"
        puts $ran
        continue
    }

    # ---------------------------------------------------------------- model

    if {$bench eq "model"} {
        puts -nonewline [slurp [file join $point pq_model.params]]
        set sweep [regexp -inline -line -all {^\s+-?[0-9.]+(?:\s+-?[0-9.]+){9}$} [slurp [file join $point command.log]]]
        if {[llength $sweep] != 8} {
            fail "command.log in $point holds [llength $sweep] sweep lines where 8 are expected"
        }
        puts "  Pin dBm   gate V  model V   out V  model V  Pout dBm  model dBm  error dB   idd mA  model mA"
        puts [join $sweep "\n"]
        puts [format "model: largest difference of the model's Pout from the transistors' %.3f dB (at most 0.5); transistor Psat %.2f dBm" \
            [figure pout_error_db] [figure psat_dbm]]
        puts "  parameters: [file join $point pq_model.params]"
        puts $ran
        continue
    }

    # ---------------------------------------------------------------- other benches

    puts "$bench:"
    dict for {name value} $figures {
        if {[string is double -strict $value]} {
            puts [format "  %-22s %12s %s" $name $value [unit $name]]
        }
    }
    puts $ran
}
