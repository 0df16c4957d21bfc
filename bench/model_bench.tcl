#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model_bench.tcl   model fit and its agreement with the transistors
# ------------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tools]
package require pq::files
package require pq::fit

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}

::pq::files::require_env model_bench.tcl {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD}

# SIGNOFF_HALF comes from the half of a row or of --at, and unset is the
# full-power mode.
set half 0
if {[info exists env(SIGNOFF_HALF)]} {
    set given $env(SIGNOFF_HALF)
    if {![string is double -strict $given] || ($given != 0 && $given != 1)} {
        fail "SIGNOFF_HALF is '$given' where 0 or 1 is needed"
    }
    set half [expr {$given == 1}]
}
set mode [expr {$half ? "half-power" : "full-power"}]
puts "model at $env(SIGNOFF_CORNER): $env(SIGNOFF_VDD) V, $mode mode"

# ---------------------------------------------------------------- decks

# A deck from a bench file: its title line, the header and netlist that
# signoff supplies, then the rest with $ROOT and the mode set.
proc assemble {bench} {
    global root env half
    if {[catch {::pq::fit::set_mode [::pq::files::read_text [file join $root $bench]] $half} text]} {
        fail "$bench: $text"
    }
    set body [lassign [split $text "\n"] title]
    set deck [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach line $body {
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    join $deck "\n"
}

set runs {chain stage steps}
foreach run $runs {
    file mkdir [file join $env(SIGNOFF_DIR) $run]
    foreach old [glob -nocomplain -directory [file join $env(SIGNOFF_DIR) $run] *.raw *.log cpu.txt] {
        file delete $old
    }
    ::pq::files::write_text [file join $env(SIGNOFF_DIR) $run model_$run.sp] [assemble bench/model_$run.sp]
}

# ---------------------------------------------------------------- runs

# The block runs go as separate ngspice processes of one thread each, two
# at a time. ngspice's batch mode can carry on past a failed analysis, so
# each log is read for errors as well as the exit status. A singular-matrix
# warning is not taken as one: at slow the power-down operating point of the
# enable-step run gives it for pq_bias's reference string, between two
# devices that are off, and gmin stepping then completes. A stepping that
# fails says so and is caught.
set waiting $runs
set running 0
set failures {}

proc start_next {} {
    global waiting running env
    if {![llength $waiting]} {
        return
    }
    set waiting [lassign $waiting run]
    set folder [file join $env(SIGNOFF_DIR) $run]
    set log [file join $folder model_$run.log]
    set command "ngspice -b model_$run.sp > model_$run.log 2>&1"
    if {[auto_execok /usr/bin/time] ne ""} {
        set command "/usr/bin/time -f '%U %S' -o cpu.txt $command"
    }
    set channel [open "|sh -c {cd '$folder' && exec $command}" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $run $channel]
    incr running
}

proc finish {run channel} {
    global running failures env
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set log [file join $env(SIGNOFF_DIR) $run model_$run.log]
    if {[catch {close $channel} message]} {
        lappend failures "$run: ngspice failed ($message); see $log"
    } else {
        set errors [regexp -all -inline -nocase -line \
            {^.*(?:\merror\M|aborted|timestep too small|failed).*$} [::pq::files::read_text $log]]
        if {[llength $errors]} {
            lappend failures "$run: [lindex $errors 0]; see $log"
        }
    }
    incr running -1
    start_next
}

set started [clock milliseconds]
start_next
start_next
while {$running > 0} {
    vwait running
}
if {[llength $failures]} {
    fail [join $failures "\n"]
}

# CPU of each run, where /usr/bin/time is there to measure it
set cpu_total 0.0
foreach run $runs {
    set path [file join $env(SIGNOFF_DIR) $run cpu.txt]
    if {[file exists $path] && [regexp {^([0-9.]+) ([0-9.]+)} [::pq::files::read_text $path] -> user system]} {
        set cpu_total [expr {$cpu_total + $user + $system}]
        puts [format "%-6s %6.1f s of CPU" $run [expr {$user + $system}]]
    } else {
        puts [format "%-6s CPU not measured" $run]
    }
}
puts [format "block runs %.1f s of CPU" $cpu_total]

# ---------------------------------------------------------------- fit

set corner $env(SIGNOFF_CORNER)
if {[catch {
    set units [expr {$half ? {1 3} : {1 2 3 4}}]
    set chain [::pq::fit::read_chain [file join $env(SIGNOFF_DIR) chain model_chain.log] $units]
    set stage [::pq::fit::read_stage [file join $env(SIGNOFF_DIR) stage model_stage.log]]
    set steps [::pq::fit::read_steps [file join $env(SIGNOFF_DIR) steps model_steps.raw]]
    set fitted [::pq::fit::fit $chain $stage $steps $env(SIGNOFF_VDD)]
} message]} {
    fail "fit: $message"
}
set parameters [expr {$half ? [::pq::fit::half_parameters $fitted] : $fitted}]
set params [file join $env(SIGNOFF_DIR) pq_model.params]
::pq::fit::write_parameters $params $parameters \
    "# pq_model parameters at $corner in the $mode mode, fitted by model/fit.tcl in the model bench"
puts "parameters in $params"
dict for {name value} $parameters {
    puts [format "  %-16s %s" $name $value]
}

# ---------------------------------------------------------------- model sweep

# The model runs in Icarus over the chain sweep's input amplitudes.
set folder [file join $env(SIGNOFF_DIR) model]
file mkdir $folder
set inputs {}
foreach step $chain {
    lappend inputs [format %.9g [dict get $step in_amplitude]]
}
::pq::files::write_text [file join $folder inputs.txt] "[join $inputs \n]\n"
if {[catch {
    exec iverilog -g2012 -o [file join $folder sweep] \
        [file join $root model/pq_model.sv] [file join $root model/pq_model_sweep.sv] 2>@1
    set arguments [list +pq_model_params=$params +pq_sweep_inputs=[file join $folder inputs.txt]]
    if {$half} {
        lappend arguments +pq_half
    }
    set output [exec vvp -n [file join $folder sweep] {*}$arguments 2>@1]
} message]} {
    fail "model sweep: $message"
}
::pq::files::write_text [file join $folder sweep.log] $output
set model {}
foreach {- amplitude out idd} [regexp -all -inline -line \
        {^sweep\s+(\S+)\s+(\S+)\s+(\S+)$} $output] {
    lappend model [list $amplitude $out $idd]
}
if {[llength $model] != [llength $chain]} {
    fail "model sweep: [llength $model] points for [llength $chain] chain steps"
}

# ---------------------------------------------------------------- figures

puts ""
puts "  Pin dBm   gate V  model V   out V  model V  Pout dBm  model dBm  error dB   idd mA  model mA"
set error_db 0.0
set psat_dbm -Inf
foreach step $chain point $model {
    lassign $point - model_out model_idd
    set pout [::pq::fit::dbm [dict get $step out_amplitude]]
    set model_pout [::pq::fit::dbm $model_out]
    set error [expr {$model_pout - $pout}]
    set error_db [expr {max($error_db, abs($error))}]
    set psat_dbm [expr {max($psat_dbm, $pout)}]
    set model_gate [::pq::fit::rapp [dict get $step in_amplitude] \
        [dict get $fitted drv_gain] [dict get $fitted drv_sat] [dict get $fitted drv_smooth]]
    puts [format "%9.2f %8.4f %8.4f %7.4f %8.4f %9.3f %10.3f %9.3f %8.2f %9.2f" \
        [dict get $step pin_dbm] [dict get $step gate_amplitude] $model_gate \
        [dict get $step out_amplitude] $model_out $pout $model_pout $error \
        [expr {1e3 * [dict get $step idd]}] [expr {1e3 * $model_idd}]]
}
puts ""
puts [format "wall %.0f s" [expr {([clock milliseconds] - $started) / 1e3}]]
puts [format "pout_error_db = %.4f" $error_db]
puts [format "psat_dbm = %.4f" $psat_dbm]
