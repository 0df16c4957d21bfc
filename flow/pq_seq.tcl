# ------------------------------------------------------------------------------
# pq_seq.tcl   pq_seq through the kit's OpenROAD flow
# ------------------------------------------------------------------------------

set root     [file dirname [file dirname [file normalize [info script]]]]
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set lib      $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

if {[llength $argv] == 1} {
    set out [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set out [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    puts stderr "usage: tclsh flow/pq_seq.tcl FOLDER"
    exit 2
}
file mkdir $out

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- constraints

set period 31.25
set derate 0.05

# EN, HALF and RST_N are asynchronous to CLK; the delays only give the flow
# a budget at the pins.
write_text $out/pq_seq.sdc [string map [list @PERIOD@ $period \
        @EARLY@ [expr {1 - $derate}] @LATE@ [expr {1 + $derate}]] {
current_design pq_seq
create_clock -name clk -period @PERIOD@ [get_ports clk]
set_clock_transition 1.0 [get_clocks clk]
set_input_delay  [expr {@PERIOD@ * 0.2}] -clock clk [get_ports {en half rst_n}]
set_output_delay [expr {@PERIOD@ * 0.2}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_timing_derate -early @EARLY@
set_timing_derate -late  @LATE@
}]

# ---------------------------------------------------------------- tracks and routing

# The platform's tracks miss the cells' grid; these pitches match it.
write_text $out/tracks.tcl {
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
}

write_text $out/fastroute.tcl {
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

# ---------------------------------------------------------------- flow configuration

# Fill cells alone: decap cells break rule M1.b. The clock tree is built on
# the gated clock alone, because CLK runs in power-down: with a tree on CLK,
# and the buffers that balanced it against the gated branch, the pdown bench
# gave the sequencer 9.5 uA at the fast corner and 85 C, against 3.7 uA
# without. CLK reaches the synchroniser, the gate's latch and its AND gate
# straight from the pin. The cell library's fanout limit of 8 binds the
# gated tree's leaves.
write_text $out/config.mk [string map [list @ROOT@ $root @OUT@ $out @LIB@ $lib] {
export DESIGN_NAME       = pq_seq
export DESIGN_NICKNAME   = pq_seq
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = @ROOT@/rtl/pq_seq.sv
export SDC_FILE          = @OUT@/pq_seq.sdc
export SYNTH_ARGS        = -noabc
export CORNERS           = slow fast
export SLOW_LIB_FILES    = @LIB@/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = @LIB@/sg13g2_stdcell_fast_1p32V_m40C.lib
export DIE_AREA          = 0 0 100 100
export CORE_AREA         = 20 20 80 80
export PLACE_DENSITY     = 0.4
export MAKE_TRACKS       = @OUT@/tracks.tcl
export FASTROUTE_TCL     = @OUT@/fastroute.tcl
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export CTS_ARGS          = -clk_nets gated_clk -sink_clustering_enable -sink_clustering_size 8 -distance_between_buffers 100 -repair_clock_nets
export HOLD_SLACK_MARGIN = 0.2
export OR_SEED           = 17
export NUM_CORES         = 2
}]

# ---------------------------------------------------------------- timing

# The routed design at the slow and fast corners, with the extracted
# parasitics and the constraints' derate. The derate is read back as the
# ratio of the worst path's delay with and without it; the path's first
# point is left out, as an input's external delay is not derated.
write_text $out/timing.tcl [string map [list @OUT@ $out @LIB@ $lib \
        @PLATFORM@ $platform] {
set results @OUT@/results/ihp-sg13g2/pq_seq/base
read_lef @PLATFORM@/lef/sg13g2_tech.lef
read_lef @PLATFORM@/lef/sg13g2_stdcell.lef
define_corners slow fast
read_liberty -corner slow @LIB@/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @LIB@/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc @OUT@/pq_seq.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

proc path_delay {delay args} {
    set path   [lindex [find_timing_paths -path_delay $delay {*}$args] 0]
    set points [get_property $path points]
    set first  [get_property [lindex $points 0] arrival]
    set last   [get_property [lindex $points end] arrival]
    set ends   [list -from [get_property $path startpoint] -to [get_property $path endpoint]]
    return [list [expr {$last - $first}] $ends]
}

set setup [worst_slack -max]
set hold  [worst_slack -min]
lassign [path_delay max] late_derated  late_ends
lassign [path_delay min] early_derated early_ends
unset_timing_derate
set late  [expr {($late_derated / [lindex [path_delay max {*}$late_ends] 0] - 1) * 100}]
set early [expr {(1 - $early_derated / [lindex [path_delay min {*}$early_ends] 0]) * 100}]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "derate_pct = %.3f" [expr {min($late, $early)}]]
write_verilog -include_pwr_gnd $results/6_final_cells.v
}]

# ---------------------------------------------------------------- run

set started [clock milliseconds]
cd $out

# The flow's steps must run in order; a parallel make that calls this
# script would otherwise hand its job slots down.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$out/config.mk \
        WORK_HOME=$out > $out/flow.log 2>@1}]} {
    puts stderr "pq_seq.tcl: the flow failed, see $out/flow.log"
    exit 1
}
if {[catch {exec openroad -no_init -exit $out/timing.tcl > $out/timing.log 2>@1}]} {
    puts stderr "pq_seq.tcl: the timing run failed, see $out/timing.log"
    exit 1
}

# ---------------------------------------------------------------- figures

set channel [open $out/timing.log]
set timing [read $channel]
close $channel
set figures {}
foreach name {setup_slack_ns hold_slack_ns derate_pct} {
    if {![regexp -line "^$name = (\\S+)\$" $timing -> value]} {
        puts stderr "pq_seq.tcl: no $name in $out/timing.log"
        exit 1
    }
    lappend figures $name $value
}

# The router writes one 'violation type' record a violation.
set report $out/reports/ihp-sg13g2/pq_seq/base/5_route_drc.rpt
if {![file exists $report]} {
    puts stderr "pq_seq.tcl: no detailed routing report $report"
    exit 1
}
set channel [open $report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# The report must agree with the router's last count in its log.
set channel [open $out/logs/ihp-sg13g2/pq_seq/base/5_2_route.log]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $channel]]
close $channel
if {![llength $counts] || [lindex $counts end] != $violations} {
    puts stderr "pq_seq.tcl: $violations violations in $report, the router's log says [lindex $counts end]"
    exit 1
}
lappend figures route_violations $violations

foreach {name value} $figures {
    puts "$name = $value"
}
puts [format "flow: %.0f s wall" [expr {([clock milliseconds] - $started) / 1000.0}]]
