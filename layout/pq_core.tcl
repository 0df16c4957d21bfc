# ------------------------------------------------------------------------------
# pq_core.tcl   Magic drawing of the output-stage core
# ------------------------------------------------------------------------------

# Delete the cells of an earlier run first: Magic would load an older cell
# of the same name from the disk and draw over it.
set output build/layout
file mkdir $output
cd $output
file delete {*}[glob -nocomplain *.mag]

# ---------------------------------------------------------------- geometry (um)

# The kit's hv PCell with w 5, l 0.45: fingers at a pitch of 0.83, source
# and drain columns at the same pitch, drains on the even columns, gate
# contact straps on Metal1 at 2.64 to 2.80 from the device's centre line.
set finger_pitch   0.83
set half_height    2.87
set strap_inner    2.64
set strap_outer    2.80
set column_top     2.37

set device_pitch   11.86     ;# 10.26 device plus 1.60 for the gate riser
set row_start      10.0
set order          {A B B A A B B A A B B A A B B A}

set plate_near     3.3       ;# drain and source plates on Metal3
set plate_far      6.3
set stub_half      4.4       ;# TopMetal1 stub, 1.64 clear of its neighbour's
set plate_half     5.2

# TopMetal1 buses, 8 um wide. The peak drain current of one device is about
# 26 mA (its source coil's current in psat at the fast corner), which 1.8 um
# carries at the kit's 15 mA/um (technology LEF, average); the width holds
# each bus to about 0.05 ohm a device.
set near_bus       {8.0 16.0}
set far_bus        {17.64 25.64}

# The buses swap roles at the middle of the row, so that each device has
# four instances on stubs and four on stacks under the other device's bus.
# A steps across on a TopMetal1 jog and B bridges the jog on TopMetal2.
set jog_half       1.5
set bridge_reach   7.5

set clamp_y        -36.0
set clamp_offset   6.0
set clamp_strap    {-32.6 -32.0}

set unit_length    197.0
set unit_bottom    -44.0
set unit_top       28.8
set ring_width     0.8

set unit_centre    [expr {$row_start + ([llength $order] - 1) * $device_pitch / 2.0}]

# ---------------------------------------------------------------- gate network

# Each device's eight instances hang on a bus of their own below the source
# buses, A on TopMetal2 and B on TopMetal1. Every instance has a 1.2 um
# Metal1 riser in the gap on its left, a 4 x 4 um via tower up to its bus,
# and its lower gate strap widened to 0.6 um. The port stubs continue the
# towers of instances 7 and 9, A on TopMetal2 over the B bus. Metal2 was
# left out of the risers because it added about 4 fF an instance.
set strap_wide     3.24
set riser          {6.55 5.35}     ;# Metal1, edges left of the device centre
set tower_half     2.0
set gate_a_bus     {-31.7 -27.7}   ;# TopMetal2, TopMetal1 pads at the towers
set gate_b_bus     {-37.4 -33.4}   ;# TopMetal1
set gate_stub_half 3.0

# Resistance from each gate port to the poly contacts of its device, from
# squares and the kit's sheet resistances (Metal1 0.135, TopMetal1 0.021,
# TopMetal2 0.0145 ohm/sq, technology LEF) and via resistances (Via1 to
# Via4 9, TopVia1 2.2, TopVia2 1.1 ohm a cut, process specification 2.14,
# target). The eight instances share a port equally, so each branch counts
# with the square of its share of the current (n/8, and n/12 along a strap).
#
#   part      geometry                                        A ohm   B ohm
#   strap     0.6 um Metal1, 0.79 um to the first of 12       0.104   0.104
#             contacts, then 0.83 um pitch: 0.83 an instance
#   riser     1.2 um Metal1, 0.113 ohm/um, 26.8 um (A) or     0.376   0.456
#             32.5 um (B) to the tower's centre
#   via1      3 x 10 cuts where the riser enters the tower     0.038   0.038
#   tower     8 x 8 cuts of Via2, Via3 and Via4, 3 x 3 of     0.118   0.083
#             TopVia1, 2 x 2 of TopVia2 (A only)
#   bus       4 um, taps at 11.86 and 35.58 um spacing, fed   0.056   0.090
#             at instance 7 (A) or 9 (B): 15.6 and 17.0 um
#             weighted, of TopMetal2 (A) or TopMetal1 (B)
#   stub      6 um wide, 14.0 um of TopMetal2 (A) or 8.3 um   0.034   0.029
#             of TopMetal1 (B), port to bus centre
#   total                                                    0.73    0.80
#
# Riser, via1, tower and strap are per instance and divided by 8. At the
# kit's largest via resistances (20, 4 and 2.2 ohm) the totals are 0.90 and
# 0.94 ohm. The poly contacts and the poly beyond them are the model's gate
# resistance (rgo, rshg), so they are left out here. Magic's RC extraction
# of this drawing (parasitics "rc", its typical sheet resistances, contacts
# included) gave 0.77 and 0.83 ohm a device; this table at those sheet
# resistances, with 96 contacts of 15 ohm, gives 0.77 and 0.84.

# ---------------------------------------------------------------- helpers

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc column_x {centre fingers k} {
    global finger_pitch
    return [expr {$centre - $fingers * $finger_pitch / 2.0 + $k * $finger_pitch}]
}

proc riser_centre {index} {
    global row_start device_pitch riser
    lassign $riser left right
    return [expr {$row_start + $index * $device_pitch - ($left + $right) / 2.0}]
}

# One hv nmos of 5 um fingers, centred on (x, y). Extra parameters give a
# distinct PCell cell without changing the drawing.
proc device {name x y fingers args} {
    global half_height finger_pitch
    set half_width [expr {($fingers * $finger_pitch + 0.30) / 2.0}]
    set left   [expr {$x - $half_width}]
    set bottom [expr {$y - $half_height}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sg13g2::sg13_hv_nmos $name w 5 l 0.45 nf $fingers m 1 \
        guard 0 viagate 0 viasrc 100 viadrn 100 conn_gates 1 doports 0 {*}$args
}

# Metal1 to TopMetal1 (and TopMetal2) at x; TopVia1 inset for its 0.42
# TopMetal1 enclosure.
proc tower {x low high top} {
    global tower_half riser
    lassign $riser riser_left riser_right
    set left  [expr {$x - $tower_half}]
    set right [expr {$x + $tower_half}]
    rect via1 [expr {$x - ($riser_left - $riser_right) / 2.0}] $low \
        [expr {$x + ($riser_left - $riser_right) / 2.0}] $high
    foreach via {via2 via3 via4} {
        rect $via $left $low $right $high
    }
    rect m6   $left $low $right $high
    rect via5 [expr {$left + 0.45}] [expr {$low + 0.45}] [expr {$right - 0.45}] [expr {$high - 0.45}]
    if {$top eq "m7"} {
        rect via6 $left $low $right $high
    }
}

# ---------------------------------------------------------------- unit amplifier

proc draw_unit {cell} {
    global order device_pitch row_start column_top strap_inner strap_outer
    global plate_near plate_far stub_half plate_half near_bus far_bus
    global jog_half bridge_reach clamp_y clamp_offset clamp_strap
    global unit_length unit_bottom unit_top ring_width unit_centre
    global strap_wide riser gate_a_bus gate_b_bus gate_stub_half tower_half

    load $cell
    lassign $near_bus near_low near_high
    lassign $far_bus far_low far_high
    lassign $gate_a_bus gate_a_low gate_a_high
    lassign $gate_b_bus gate_b_low gate_b_high
    lassign $riser riser_left riser_right

    # ABBA row: eight instances of 12 fingers a device, the schematic's
    # ng 12 and m 8, with w 60u drawn as 5 um a finger
    set index 0
    foreach side $order {
        set x [expr {$row_start + $index * $device_pitch}]
        device [string tolower $side]$index $x 0 12
        set second [expr {$index >= [llength $order] / 2}]
        set near   [expr {($side eq "A") != $second}]

        # drains up, sources down, to the Metal3 plates
        for {set k 0} {$k <= 12} {incr k} {
            set cx [column_x $x 12 $k]
            if {$k % 2 == 0} {
                rect m2   [expr {$cx - 0.2}] $column_top [expr {$cx + 0.2}] $plate_far
                rect via2 [expr {$cx - 0.2}] $plate_near [expr {$cx + 0.2}] $plate_far
            } else {
                rect m2   [expr {$cx - 0.2}] -$plate_far [expr {$cx + 0.2}] -$column_top
                rect via2 [expr {$cx - 0.2}] -$plate_far [expr {$cx + 0.2}] -$plate_near
            }
        }
        set plate_left  [expr {$x - $plate_half}]
        set plate_right [expr {$x + $plate_half}]
        set stub_left   [expr {$x - $stub_half}]
        set stub_right  [expr {$x + $stub_half}]
        rect m3 $plate_left $plate_near $plate_right $plate_far
        rect m3 $plate_left -$plate_far $plate_right -$plate_near

        # to the near bus on its plates, or under it on Metal3 to Metal5
        # and up at the far bus
        foreach sign {1 -1} {
            set plate_inner [expr {$sign * $plate_near}]
            set plate_outer [expr {$sign * $plate_far}]
            if {$near} {
                rect via3 $plate_left $plate_inner $plate_right $plate_outer
                rect via4 $plate_left $plate_inner $plate_right $plate_outer
                rect via5 [expr {$stub_left + 0.45}] [expr {$plate_inner + $sign * 0.45}] \
                    [expr {$stub_right - 0.45}] [expr {$plate_outer - $sign * 0.45}]
                rect m6   $stub_left $plate_inner $stub_right [expr {$sign * $near_low}]
            } else {
                set bus_low  [expr {$sign * $far_low}]
                set bus_high [expr {$sign * $far_high}]
                rect via3 $plate_left $plate_inner $plate_right $bus_high
                rect via4 $plate_left $plate_inner $plate_right $bus_high
                rect via5 [expr {$stub_left + 0.45}] [expr {$sign * ($far_low + 0.6)}] \
                    [expr {$stub_right - 0.45}] [expr {$sign * ($far_high - 0.6)}]
            }
        }

        # gate: widened lower strap, riser in the gap on the left, tower
        if {$side eq "A"} {
            lassign [list $gate_a_low $gate_a_high m7] tower_low tower_high top
        } else {
            lassign [list $gate_b_low $gate_b_high m6] tower_low tower_high top
        }
        rect m1 [expr {$x - $riser_left}] -$strap_wide [column_x $x 12 12] -$strap_inner
        rect m1 [expr {$x - $riser_left}] $tower_low [expr {$x - $riser_right}] -$strap_inner
        tower [riser_centre $index] $tower_low $tower_high $top
        incr index
    }

    # TopMetal1 buses, drains up and sources down: A near and B far in the
    # first half, the reverse in the second
    set bus_left     3.0
    set bus_right    [expr {$unit_length - 3.0}]
    set jog_left     [expr {$unit_centre - $jog_half}]
    set jog_right    [expr {$unit_centre + $jog_half}]
    set b_end        [expr {$jog_left - 1.7}]
    set b_start      [expr {$jog_right + 1.7}]
    set bridge_left  [expr {$b_end - $bridge_reach}]
    set bridge_right [expr {$b_start + $bridge_reach}]
    foreach sign {1 -1} {
        lassign [list [expr {$sign * $near_low}] [expr {$sign * $near_high}]] near_inner near_outer
        lassign [list [expr {$sign * $far_low}] [expr {$sign * $far_high}]] far_inner far_outer
        rect m6   $bus_left  $near_inner $jog_right $near_outer
        rect m6   $jog_left  $near_inner $jog_right $far_outer
        rect m6   $jog_left  $far_inner  $bus_right $far_outer
        rect m6   $bus_left  $far_inner  $b_end     $far_outer
        rect m6   $b_start   $near_inner $bus_right $near_outer
        rect m7   $bridge_left $near_inner $bridge_right $far_outer
        rect via6 $bridge_left $far_inner  $b_end        $far_outer
        rect via6 $b_start     $near_inner $bridge_right $near_outer
    }

    # gate buses, A on TopMetal2 and B on TopMetal1
    rect m7 [expr {[riser_centre 0] - $tower_half}] $gate_a_low \
        [expr {[riser_centre 15] + $tower_half}] $gate_a_high
    rect m6 [expr {[riser_centre 1] - $tower_half}] $gate_b_low \
        [expr {[riser_centre 14] + $tower_half}] $gate_b_high

    # gate stubs to the unit's inner edge, on the towers of instances 7 and 9
    set gate_p [riser_centre 7]
    set gate_n [riser_centre 9]
    rect m7 [expr {$gate_p - $gate_stub_half}] $unit_bottom [expr {$gate_p + $gate_stub_half}] $gate_a_high
    rect m6 [expr {$gate_n - $gate_stub_half}] $unit_bottom [expr {$gate_n + $gate_stub_half}] $gate_b_high

    # clamps: XM3 pulls GP, XM4 pulls GN, both to VSS; w 20u as 4 fingers.
    # Their drains join the towers of instances 7 and 9 on Metal2.
    lassign $clamp_strap clamp_low clamp_high
    set clamp_a [expr {$unit_centre - $clamp_offset}]
    set clamp_b [expr {$unit_centre + $clamp_offset}]
    device clamp_a $clamp_a $clamp_y 4
    device clamp_b $clamp_b $clamp_y 4
    set column_high [expr {$clamp_y + 1.0}]
    set column_low  [expr {$clamp_y - 1.0}]
    foreach centre [list $clamp_a $clamp_b] {
        for {set k 0} {$k <= 4} {incr k} {
            set cx [column_x $centre 4 $k]
            if {$k % 2 == 1} {
                rect m2 [expr {$cx - 0.2}] [expr {$unit_bottom + 0.1}] [expr {$cx + 0.2}] $column_low
                rect via1 [expr {$cx - 0.2}] [expr {$unit_bottom + 0.1}] [expr {$cx + 0.2}] \
                    [expr {$unit_bottom + $ring_width - 0.1}]
            } else {
                rect m2 [expr {$cx - 0.2}] $column_low [expr {$cx + 0.2}] $clamp_high
            }
        }
    }
    rect m2 [expr {$gate_p - 0.6}] $clamp_low [expr {$clamp_a + 1.86}] $clamp_high
    rect m2 [expr {$gate_p - 0.6}] $clamp_low [expr {$gate_p + 0.6}] $gate_a_low
    rect m2 [expr {$clamp_b - 1.86}] $clamp_low [expr {$gate_n + 0.6}] $clamp_high
    rect m2 [expr {$gate_n - 0.6}] $gate_b_high [expr {$gate_n + 0.6}] $clamp_high

    # CLAMP from the joined lower straps to the unit's inner edge
    set strap_low  [expr {$clamp_y - $strap_outer}]
    set strap_high [expr {$clamp_y - $strap_inner}]
    rect m1 [expr {$clamp_a - 1.66}] $strap_low [expr {$clamp_b + 1.66}] $strap_high
    rect m1   [expr {$unit_centre - 0.25}] -41.6 [expr {$unit_centre + 0.25}] $strap_high
    rect via1 [expr {$unit_centre - 0.25}] -41.6 [expr {$unit_centre + 0.25}] -41.0
    rect m2   [expr {$unit_centre - 0.25}] $unit_bottom [expr {$unit_centre + 0.25}] -41.0

    # substrate ring, and a tie row above the devices for the 20 um
    # latch-up distance; contacts are 0.16 strips as in the kit's PCells
    set inner_left   $ring_width
    set inner_right  [expr {$unit_length - $ring_width}]
    set inner_bottom [expr {$unit_bottom + $ring_width}]
    set inner_top    [expr {$unit_top - $ring_width}]
    foreach {x1 y1 x2 y2 horizontal} [list \
            0 $unit_bottom $unit_length $inner_bottom 1 \
            0 $inner_top $unit_length $unit_top 1 \
            0 $inner_bottom $inner_left $inner_top 0 \
            $inner_right $inner_bottom $unit_length $inner_top 0 \
            $inner_left 3.4 $inner_right 3.9 1] {
        rect ptap $x1 $y1 $x2 $y2
        rect m1   $x1 $y1 $x2 $y2
        if {$horizontal} {
            set centre [expr {($y1 + $y2) / 2.0}]
            rect ptapc [expr {$x1 + 0.4}] [expr {$centre - 0.08}] [expr {$x2 - 0.4}] [expr {$centre + 0.08}]
        } else {
            set centre [expr {($x1 + $x2) / 2.0}]
            rect ptapc [expr {$centre - 0.08}] [expr {$y1 + 0.4}] [expr {$centre + 0.08}] [expr {$y2 - 0.4}]
        }
    }
    save $cell
}

# ---------------------------------------------------------------- core

draw_unit pq_unit

set height [expr {$unit_top - $unit_bottom}]
set side   [expr {$unit_length + $height}]
set half   [expr {$side / 2.0}]

# Four identical units in a pinwheel, each turned by a quarter from the last
# so that its drains face outward and its gates the centre. Neighbouring
# rings touch, which joins VSS.
proc to_core {turn x y} {
    global half height unit_bottom
    set gx [expr {$x - $half}]
    set gy [expr {$y - $unit_bottom + $half - $height}]
    for {set i 0} {$i < $turn} {incr i} {
        lassign [list [expr {-$gy}] $gx] gx gy
    }
    return [list $gx $gy]
}

load pq_core
set orientations {0 270 180 90}
set ports {G1P G1N G2P G2N G3P G3N G4P G4N D1P D1N D2P D2N D3P D3N D4P D4N
           S1P S1N S2P S2N S3P S3N S4P S4N CLAMP VSS}

proc port_label {name layer x y} {
    global ports
    set x1 [expr {$x - 0.2}]
    set y1 [expr {$y - 0.2}]
    set x2 [expr {$x + 0.2}]
    set y2 [expr {$y + 0.2}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    select area label
    port make [expr {[lsearch -exact $ports $name] + 1}]
    select clear
}

set loop       40.0
set loop_inner 39.0
set clamp_end  [expr {$unit_bottom - ($half - $height - $loop_inner)}]

# B's drain and source labels sit on its far bus, clear of the stack vias
# and the bridge vias.
set label_b    [expr {$unit_centre - 12.25}]
for {set turn 0} {$turn < 4} {incr turn} {
    set unit [expr {$turn + 1}]
    lassign [to_core $turn 0 $unit_bottom] ax ay
    lassign [to_core $turn $unit_length $unit_top] bx by
    set left   [expr {min($ax, $bx)}]
    set bottom [expr {min($ay, $by)}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    getcell pq_unit [lindex $orientations $turn]

    # ports on the unit's wires
    port_label G${unit}P m7 {*}[to_core $turn [riser_centre 7] [expr {$unit_bottom + 0.3}]]
    port_label G${unit}N m6 {*}[to_core $turn [riser_centre 9] [expr {$unit_bottom + 0.3}]]
    port_label D${unit}P m6 {*}[to_core $turn $unit_centre 12.0]
    port_label D${unit}N m6 {*}[to_core $turn $label_b 21.64]
    port_label S${unit}P m6 {*}[to_core $turn $unit_centre -12.0]
    port_label S${unit}N m6 {*}[to_core $turn $label_b -21.64]

    # CLAMP: each unit's stub runs on to a square loop on Metal3
    set stub_left  [expr {$unit_centre - 0.25}]
    set stub_right [expr {$unit_centre + 0.25}]
    rect m2   {*}[to_core $turn $stub_left $unit_bottom] {*}[to_core $turn $stub_right $clamp_end]
    rect via2 {*}[to_core $turn $stub_left [expr {$clamp_end + 1.0}]] {*}[to_core $turn $stub_right $clamp_end]
}

rect m3 -$loop -$loop $loop -$loop_inner
rect m3 -$loop $loop_inner $loop $loop
rect m3 -$loop -$loop -$loop_inner $loop
rect m3 $loop_inner -$loop $loop $loop
port_label CLAMP m3 0 [expr {$loop - 0.5}]

lassign [to_core 0 [expr {$ring_width / 2.0}] 0] x y
port_label VSS m1 $x $y

save pq_core
writeall force
quit -noprompt
