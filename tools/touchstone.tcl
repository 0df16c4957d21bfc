# ------------------------------------------------------------------------------
# touchstone.tcl   Touchstone reader and writer for S-parameters
# ------------------------------------------------------------------------------

# A network is a dict: ports, z0, frequencies (Hz) and matrices, one N x N
# complex matrix a frequency with element (i, j) = S(i+1, j+1).

package provide pq::touchstone 1.0

namespace eval ::pq::touchstone {
    variable units {HZ 1.0 KHZ 1e3 MHZ 1e6 GHZ 1e9}
}

# ---------------------------------------------------------------- reading

proc ::pq::touchstone::read {path} {
    if {![regexp -nocase {\.s(\d+)p$} $path -> ports]} {
        error "$path: not a .sNp file name"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    parse $text $ports $path
}

proc ::pq::touchstone::parse {text ports {source touchstone}} {
    variable units
    set unit 1e9
    set format MA
    set z0 50.0
    set version 1
    set declared_ports ""
    set declared_points ""
    set order 21_12
    set ended 0
    set in_data 0
    set option_seen 0
    set numbers {}

    if {$text ne "" && [string index $text end] ne "\n"} {
        error "$source: last line is cut off"
    }
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "!"] 0]]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "$source: text after \[End\]"
        }
        if {[string index $line 0] eq "\["} {
            if {![regexp {^\[([^\]]+)\]\s*(.*)$} $line -> keyword value]} {
                error "$source: bad keyword line '$line'"
            }
            switch -nocase -- $keyword {
                Version {
                    if {$value ne "2.0" && $value ne "2.1"} {
                        error "$source: version '$value' is not read"
                    }
                    set version 2
                }
                "Number of Ports"       { set declared_ports $value }
                "Number of Frequencies" { set declared_points $value }
                "Two-Port Data Order"   { set order $value }
                "Matrix Format" {
                    if {![string equal -nocase $value Full]} {
                        error "$source: matrix format '$value' is not read"
                    }
                }
                Reference {
                    foreach value [split $value] {
                        if {$value ne "" && $value != $z0} {
                            error "$source: unequal port references are not read"
                        }
                    }
                }
                "Network Data" { set in_data 1 }
                End            { set ended 1 }
                default {
                    error "$source: keyword '$keyword' is not read"
                }
            }
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$option_seen} {
                error "$source: second option line"
            }
            set option_seen 1
            set words [string toupper [lrange $line 1 end]]
            for {set i 0} {$i < [llength $words]} {incr i} {
                set word [lindex $words $i]
                if {[dict exists $units $word]} {
                    set unit [dict get $units $word]
                } elseif {$word in {MA DB RI}} {
                    set format $word
                } elseif {$word eq "S"} {
                } elseif {$word in {Y Z G H}} {
                    error "$source: only S-parameters are read"
                } elseif {$word eq "R"} {
                    incr i
                    set z0 [lindex $words $i]
                    if {![string is double -strict $z0] || $z0 <= 0} {
                        error "$source: bad reference '$z0'"
                    }
                } else {
                    error "$source: bad option '$word'"
                }
            }
            continue
        }
        if {$version == 2 && !$in_data} {
            error "$source: data before \[Network Data\]"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$source: '$word' is not a number"
            }
            lappend numbers $word
        }
    }

    # ---------------------------------------------------------- checks
    if {!$option_seen} {
        error "$source: no option line"
    }
    if {$version == 2} {
        if {!$ended} {
            error "$source: no \[End\], the file is cut off"
        }
        if {$declared_ports != $ports} {
            error "$source: \[Number of Ports\] is '$declared_ports', not $ports"
        }
    }
    set record [expr {1 + 2 * $ports * $ports}]
    set count [llength $numbers]
    if {$count == 0} {
        error "$source: no data"
    }
    if {$count % $record != 0} {
        error "$source: [expr {$count % $record}] numbers left over, the file is cut off"
    }
    set points [expr {$count / $record}]
    if {$version == 2 && $declared_points ne "" && $declared_points != $points} {
        error "$source: $points frequencies where $declared_points are declared"
    }

    # ---------------------------------------------------------- matrices
    set frequencies {}
    set matrices {}
    set previous -1.0
    for {set p 0} {$p < $points} {incr p} {
        set base [expr {$p * $record}]
        set frequency [expr {[lindex $numbers $base] * $unit}]
        if {$frequency <= $previous} {
            error "$source: frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
        lappend frequencies $frequency
        set values {}
        for {set k 0} {$k < $ports * $ports} {incr k} {
            set a [lindex $numbers [expr {$base + 1 + 2 * $k}]]
            set b [lindex $numbers [expr {$base + 2 + 2 * $k}]]
            lappend values [to_complex $format $a $b]
        }
        set matrix {}
        for {set i 0} {$i < $ports} {incr i} {
            set row {}
            for {set j 0} {$j < $ports} {incr j} {
                # Two-ports are written column by column unless stated.
                if {$ports == 2 && $order eq "21_12"} {
                    lappend row [lindex $values [expr {$j * 2 + $i}]]
                } else {
                    lappend row [lindex $values [expr {$i * $ports + $j}]]
                }
            }
            lappend matrix $row
        }
        lappend matrices $matrix
    }
    dict create ports $ports z0 $z0 frequencies $frequencies matrices $matrices
}

proc ::pq::touchstone::to_complex {format a b} {
    switch -- $format {
        RI { return [list $a $b] }
        MA { set magnitude $a }
        DB { set magnitude [expr {pow(10.0, $a / 20.0)}] }
    }
    set angle [expr {$b * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# ---------------------------------------------------------------- writing

proc ::pq::touchstone::write {path network {comment ""}} {
    set ports [dict get $network ports]
    set channel [open $path w]
    foreach line [split $comment "\n"] {
        if {$line ne ""} {
            puts $channel "! $line"
        }
    }
    puts $channel "\[Version\] 2.0"
    puts $channel "# Hz S RI R [dict get $network z0]"
    puts $channel "\[Number of Ports\] $ports"
    if {$ports == 2} {
        puts $channel "\[Two-Port Data Order\] 21_12"
    }
    puts $channel "\[Number of Frequencies\] [llength [dict get $network frequencies]]"
    puts $channel "\[Network Data\]"
    foreach frequency [dict get $network frequencies] matrix [dict get $network matrices] {
        set words [list [format %.9e $frequency]]
        if {$ports == 2} {
            set order {{0 0} {1 0} {0 1} {1 1}}
        } else {
            set order {}
            for {set i 0} {$i < $ports} {incr i} {
                for {set j 0} {$j < $ports} {incr j} {
                    lappend order [list $i $j]
                }
            }
        }
        set count 0
        foreach index $order {
            lassign [lindex $matrix {*}$index] re im
            lappend words [format %.9e $re] [format %.9e $im]
            incr count
            if {$ports > 2 && $count % 4 == 0} {
                puts $channel [join $words " "]
                set words {}
            }
        }
        if {[llength $words]} {
            puts $channel [join $words " "]
        }
    }
    puts $channel "\[End\]"
    close $channel
}

# ---------------------------------------------------------------- from ngspice

# Network from the S vectors (s_i_j) of an ngspice .sp raw file.
proc ::pq::touchstone::from_raw {raw z0} {
    set names [dict get $raw names]
    set count 0
    foreach name $names {
        if {[regexp {^s_(\d+)_(\d+)$} $name]} {
            incr count
        }
    }
    set ports [expr {int(round(sqrt($count)))}]
    if {$count == 0 || $ports * $ports != $count} {
        error "raw file holds $count S vectors, not a square number"
    }
    if {![dict get $raw complex]} {
        error "raw file is not a complex (.sp) plot"
    }
    set frequencies {}
    foreach value [dict get $raw vectors frequency] {
        lappend frequencies [lindex $value 0]
    }
    set columns {}
    for {set i 1} {$i <= $ports} {incr i} {
        for {set j 1} {$j <= $ports} {incr j} {
            if {![dict exists $raw vectors s_${i}_${j}]} {
                error "raw file has no s_${i}_${j}"
            }
            dict set columns $i,$j [dict get $raw vectors s_${i}_${j}]
        }
    }
    set matrices {}
    for {set p 0} {$p < [llength $frequencies]} {incr p} {
        set matrix {}
        for {set i 1} {$i <= $ports} {incr i} {
            set row {}
            for {set j 1} {$j <= $ports} {incr j} {
                lappend row [lindex [dict get $columns $i,$j] $p]
            }
            lappend matrix $row
        }
        lappend matrices $matrix
    }
    dict create ports $ports z0 $z0 frequencies $frequencies matrices $matrices
}
