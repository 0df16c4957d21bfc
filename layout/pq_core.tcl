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

# TopMetal1 buses, 8 um wide: the peak drain current of one device is 60 to
# 100 mA, and the kit's TopMetal1 carries 15 mA/um (technology LEF, average),
# so 8 um holds 120 mA with the peak taken as if it were the average.
set near_bus       {8.0 16.0}
set far_bus        {17.64 25.64}

set gate_a_bus     {-28.5 -27.5}   ;# Metal3
set gate_b_bus     {-30.5 -29.5}   ;# Metal2
set clamp_y        -36.0
set clamp_offset   6.0
set stub_offset    12.0

set unit_length    197.0
set unit_bottom    -44.0
set unit_top       28.8
set ring_width     0.8

set unit_centre    [expr {$row_start + ([llength $order] - 1) * $device_pitch / 2.0}]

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

# ---------------------------------------------------------------- unit amplifier

proc draw_unit {cell} {
    global order device_pitch row_start column_top strap_inner strap_outer
    global plate_near plate_far stub_half plate_half near_bus far_bus
    global gate_a_bus gate_b_bus clamp_y clamp_offset stub_offset
    global unit_length unit_bottom unit_top ring_width unit_centre

    load $cell
    lassign $near_bus near_low near_high
    lassign $far_bus far_low far_high
    lassign $gate_a_bus gate_a_low gate_a_high
    lassign $gate_b_bus gate_b_low gate_b_high

    # ABBA row: eight instances of 12 fingers a device, the schematic's
    # ng 12 and m 8, with w 60u drawn as 5 um a finger
    set index 0
    foreach side $order {
        set x [expr {$row_start + $index * $device_pitch}]
        device [string tolower $side]$index $x 0 12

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

        # A rises to TopMetal1 on its plates; B runs under the near bus on
        # Metal3 to Metal5 and rises at the far bus
        foreach sign {1 -1} {
            set near [expr {$sign * $plate_near}]
            set far  [expr {$sign * $plate_far}]
            if {$side eq "A"} {
                rect via3 $plate_left $near $plate_right $far
                rect via4 $plate_left $near $plate_right $far
                rect via5 [expr {$stub_left + 0.45}] [expr {$near + $sign * 0.45}] \
                    [expr {$stub_right - 0.45}] [expr {$far - $sign * 0.45}]
                rect m6   $stub_left $near $stub_right [expr {$sign * $near_low}]
            } else {
                set bus_low  [expr {$sign * $far_low}]
                set bus_high [expr {$sign * $far_high}]
                rect via3 $plate_left $near $plate_right $bus_high
                rect via4 $plate_left $near $plate_right $bus_high
                rect via5 [expr {$stub_left + 0.45}] [expr {$sign * ($far_low + 0.6)}] \
                    [expr {$stub_right - 0.45}] [expr {$sign * ($far_high - 0.6)}]
            }
        }

        # gate riser on Metal1 from the lower strap, left of the device
        set riser_left  [expr {$x - 6.08}]
        set riser_right [expr {$x - 5.78}]
        rect m1 $riser_left -$strap_outer [expr {$x - 4.90}] -$strap_inner
        if {$side eq "A"} {
            rect m1 $riser_left $gate_a_low $riser_right -$strap_inner
            rect via1 [expr {$riser_left - 0.05}] $gate_a_low [expr {$riser_right + 0.05}] $gate_a_high
            rect via2 [expr {$riser_left - 0.05}] $gate_a_low [expr {$riser_right + 0.05}] $gate_a_high
        } else {
            rect m1 $riser_left $gate_b_low $riser_right -$strap_inner
            rect via1 [expr {$riser_left - 0.05}] $gate_b_low [expr {$riser_right + 0.05}] $gate_b_high
        }
        incr index
    }

    # TopMetal1 buses: A near, B far; drains up, sources down
    set bus_left  3.0
    set bus_right [expr {$unit_length - 3.0}]
    rect m6 $bus_left $near_low  $bus_right $near_high
    rect m6 $bus_left $far_low   $bus_right $far_high
    rect m6 $bus_left -$near_high $bus_right -$near_low
    rect m6 $bus_left -$far_high  $bus_right -$far_low

    # gate buses
    set gate_left  [expr {$row_start - 6.2}]
    set gate_right [expr {$row_start + 15 * $device_pitch - 5.6}]
    rect m3 $gate_left $gate_a_low $gate_right $gate_a_high
    rect m2 $gate_left $gate_b_low $gate_right $gate_b_high

    # clamps: XM3 pulls GP, XM4 pulls GN, both to VSS; w 20u as 4 fingers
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
            } elseif {$centre == $clamp_b} {
                rect m2 [expr {$cx - 0.2}] $column_low [expr {$cx + 0.2}] $gate_b_low
            } else {
                rect m2 [expr {$cx - 0.2}] $column_low [expr {$cx + 0.2}] -32.0
            }
        }
    }
    rect m2   [expr {$clamp_a - 1.86}] -32.6 [expr {$clamp_a + 1.86}] -32.0
    rect via2 [expr {$clamp_a - 0.3}]  -32.6 [expr {$clamp_a + 0.3}]  -32.0
    rect m3   [expr {$clamp_a - 0.3}]  -32.6 [expr {$clamp_a + 0.3}]  $gate_a_high

    # CLAMP from the joined lower straps to the unit's inner edge
    set strap_low  [expr {$clamp_y - $strap_outer}]
    set strap_high [expr {$clamp_y - $strap_inner}]
    rect m1 [expr {$clamp_a - 1.66}] $strap_low [expr {$clamp_b + 1.66}] $strap_high
    rect m1   [expr {$unit_centre - 0.25}] -41.6 [expr {$unit_centre + 0.25}] $strap_high
    rect via1 [expr {$unit_centre - 0.25}] -41.6 [expr {$unit_centre + 0.25}] -41.0
    rect m2   [expr {$unit_centre - 0.25}] $unit_bottom [expr {$unit_centre + 0.25}] -41.0

    # gate pair to the unit's inner edge
    set gate_p [expr {$unit_centre - $stub_offset}]
    set gate_n [expr {$unit_centre + $stub_offset}]
    rect m3 [expr {$gate_p - 0.25}] $unit_bottom [expr {$gate_p + 0.25}] $gate_a_high
    rect m2 [expr {$gate_n - 0.25}] $unit_bottom [expr {$gate_n + 0.25}] $gate_b_high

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
for {set turn 0} {$turn < 4} {incr turn} {
    set unit [expr {$turn + 1}]
    lassign [to_core $turn 0 $unit_bottom] ax ay
    lassign [to_core $turn $unit_length $unit_top] bx by
    set left   [expr {min($ax, $bx)}]
    set bottom [expr {min($ay, $by)}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    getcell pq_unit [lindex $orientations $turn]

    # ports on the unit's wires
    set at [expr {$unit_centre - $stub_offset}]
    port_label G${unit}P m3 {*}[to_core $turn $at [expr {$unit_bottom + 0.3}]]
    set at [expr {$unit_centre + $stub_offset}]
    port_label G${unit}N m2 {*}[to_core $turn $at [expr {$unit_bottom + 0.3}]]
    port_label D${unit}P m6 {*}[to_core $turn $unit_centre 12.0]
    port_label D${unit}N m6 {*}[to_core $turn $unit_centre 21.64]
    port_label S${unit}P m6 {*}[to_core $turn $unit_centre -12.0]
    port_label S${unit}N m6 {*}[to_core $turn $unit_centre -21.64]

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
