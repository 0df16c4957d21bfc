# ------------------------------------------------------------------------------
# fit.test   model fit and pq_model known answers
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tools]
package require pq::fit

set root    [file dirname $here]
set scratch [makeDirectory fit_scratch]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Eight input amplitudes from -20 to 0 dBm available, as in the chain sweep.
set inputs [lmap pin {-20 -12 -8 -6 -4 -2 -1 0} {::pq::fit::input_amplitude $pin}]

proc rapp_points {xs gain saturation smooth {scale 1.0}} {
    lmap x $xs {expr {$scale * [::pq::fit::rapp $x $gain $saturation $smooth]}}
}

# ---------------------------------------------------------------- Rapp fit

test fit-rapp-recovered {known Rapp parameters come back from their points} -body {
    lassign [::pq::fit::fit_rapp $inputs [rapp_points $inputs 1.6 0.9 2.2]] gain saturation smooth
    list [expr {abs($gain / 1.6 - 1) < 1e-3}] [expr {abs($saturation / 0.9 - 1) < 1e-3}] \
        [expr {abs($smooth / 2.2 - 1) < 1e-2}]
} -result {1 1 1}

test fit-rapp-output-stage {a hard output-stage curve is recovered} -body {
    set gates {0.05 0.3 0.55 0.8 1.0 1.2 1.4 1.6}
    lassign [::pq::fit::fit_rapp $gates [rapp_points $gates 4.0 2.2 3.5]] gain saturation smooth
    list [expr {abs($gain / 4.0 - 1) < 1e-3}] [expr {abs($saturation / 2.2 - 1) < 1e-3}] \
        [expr {abs($smooth / 3.5 - 1) < 2e-2}]
} -result {1 1 1}

test fit-rapp-gain-doubled {twice the gain data moves the fitted gain by 6 dB} -body {
    set ys [rapp_points $inputs 1.6 0.9 2.2]
    lassign [::pq::fit::fit_rapp $inputs $ys] gain_once
    lassign [::pq::fit::fit_rapp $inputs [lmap y $ys {expr {2.0 * $y}}]] gain_twice
    set moved [expr {20.0 * log10($gain_twice / $gain_once)}]
    expr {abs($moved - 20.0 * log10(2.0)) < 0.1}
} -result 1

test fit-rapp-bad-point {a point that is not positive stops the fit} -body {
    ::pq::fit::fit_rapp {0.1 0.2 0.3 0.4} {0.1 0.2 0.0 0.4}
} -returnCodes error -match glob -result {*not a positive pair}

# ---------------------------------------------------------------- polynomial and settling

test fit-polynomial {a quadratic is recovered} -body {
    set xs {0.0 0.5 1.0 1.5 2.0}
    set ys [lmap x $xs {expr {0.02 + 0.01 * $x + 0.005 * $x * $x}}]
    lmap c [::pq::fit::fit_polynomial $xs $ys 2] {format %.6f $c}
} -result {0.020000 0.010000 0.005000}

test fit-polynomial-through-zero {a quadratic through zero is recovered} -body {
    set xs {0.5 1.0 1.5 2.0}
    set ys [lmap x $xs {expr {0.01 * $x + 0.005 * $x * $x}}]
    lmap c [::pq::fit::fit_polynomial $xs $ys 2 1] {format %.6f $c}
} -result {0.010000 0.005000}

test fit-settling {delay and time constant of a delayed first-order step} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 50e-12}]
        lappend times $t
        set late [expr {$t - 10e-9 - 3e-9}]
        lappend values [expr {$late <= 0 ? 0.2 : 0.2 + 0.5 * (1 - exp(-$late / 8e-9))}]
    }
    lassign [::pq::fit::settling $times $values 10e-9 100e-9] delay tau
    list [format %.2f [expr {$delay * 1e9}]] [format %.2f [expr {$tau * 1e9}]]
} -result {3.00 8.00}

test fit-settling-flat {a step that does not move fails} -body {
    ::pq::fit::settling {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} 1e-9 3e-9
} -returnCodes error -match glob -result {*moves by*}

# ---------------------------------------------------------------- block runs

proc chain_log {path {rows 8} {garble ""}} {
    set text "op: vd_drv 0.75 V\n"
    for {set k 0} {$k < $rows} {incr k} {
        set line [format "chain_step %d %.1f 1.0e+00 5.0e-01 5.0e-01 5.0e-01 5.0e-01 9.0e-02" $k [expr {-20.0 + $k}]]
        if {$k == 3 && $garble ne ""} {
            set line [string map [list 5.0e-01 $garble] $line]
        }
        append text $line\n
    }
    write_file $path $text
}

test fit-chain-read {a whole chain log is read} -body {
    chain_log [file join $scratch chain.log]
    set rows [::pq::fit::read_chain [file join $scratch chain.log]]
    list [llength $rows] [dict get [lindex $rows 0] gate_amplitude] \
        [format %.4f [dict get [lindex $rows 0] in_amplitude]]
} -result {8 0.5 0.0894}

test fit-chain-missing {a missing chain run fails} -body {
    ::pq::fit::read_chain [file join $scratch none.log]
} -returnCodes error -match glob -result {*no such log}

test fit-chain-short {a chain run cut short fails} -body {
    chain_log [file join $scratch short.log] 5
    ::pq::fit::read_chain [file join $scratch short.log]
} -returnCodes error -match glob -result {*5 chain_step lines where 8 are needed}

test fit-chain-garbled {a garbled chain run fails} -body {
    chain_log [file join $scratch garbled.log] 8 nan
    ::pq::fit::read_chain [file join $scratch garbled.log]
} -returnCodes error -match glob -result {*not a finite number}

test fit-chain-half-units {the half-power mode's gate amplitude is units 1 and 3 alone} -body {
    write_file [file join $scratch units.log] [join [lmap k {0 1 2 3 4 5 6 7} {
        format "chain_step %d -20.0 1.0 0.6 0.1 0.4 0.3 0.05" $k
    }] \n]\n
    set four [::pq::fit::read_chain [file join $scratch units.log]]
    set two [::pq::fit::read_chain [file join $scratch units.log] {1 3}]
    lmap rows [list $four $two] {format %.4f [dict get [lindex $rows 0] gate_amplitude]}
} -result {0.3500 0.5000}

test fit-chain-bad-units {a unit outside 1 to 4 stops the read} -body {
    ::pq::fit::read_chain [file join $scratch units.log] {1 5}
} -returnCodes error -match glob -result {*not among 1 to 4}

test fit-stage-missing {a missing stage run fails} -body {
    ::pq::fit::read_stage [file join $scratch none.log]
} -returnCodes error -match glob -result {*no such log}

test fit-steps-missing {a missing enable-step run fails} -body {
    ::pq::fit::read_steps [file join $scratch none.raw]
} -returnCodes error -match glob -result {*no such raw file}

# ---------------------------------------------------------------- modes

test fit-half-names {the half-power fit names its own set and keeps the shared one} -body {
    set named [::pq::fit::half_parameters [dict create vdd_fit 1.2 out_gain 4.0 idd_c2 0.01 pa_tau 6.0]]
    dict keys $named
} -result {vdd_fit half_out_gain half_idd_c2 pa_tau}

test fit-set-mode {a deck's mode line is set, the rest left alone} -body {
    ::pq::fit::set_mode "title\n.param f0 = 2.44e9\n.param half = 0\nVhalf half_s 0 {half * vdd}" 1
} -result "title\n.param f0 = 2.44e9\n.param half = 1\nVhalf half_s 0 {half * vdd}"

test fit-set-mode-none {a deck without a mode line fails} -body {
    ::pq::fit::set_mode "title\n.param f0 = 2.44e9" 1
} -returnCodes error -match glob -result {*0 '.param half' lines*}

test fit-set-mode-twice {a deck with two mode lines fails} -body {
    ::pq::fit::set_mode "title\n.param half = 0\n.param half=1" 0
} -returnCodes error -match glob -result {*2 '.param half' lines*}

test fit-set-mode-value {a mode other than 0 or 1 fails} -body {
    ::pq::fit::set_mode "title\n.param half = 0" 2
} -returnCodes error -match glob -result {*0 or 1 is needed}

# ---------------------------------------------------------------- pq_model in Icarus

set parameters {
    vdd_fit 1.2  drv_gain 1.5  drv_sat 0.8  drv_smooth 2.0
    out_gain 4.0  out_sat 2.4  out_smooth 3.0
    idd_off 1e-6  idd_bias 1e-3  idd_drv 5e-3  idd_pa 10e-3  idd_c1 0.01  idd_c2 0.005
    bias_delay 2.0  bias_tau 5.0  drv_delay 1.0  drv_tau 4.0  pa_delay 3.0  pa_tau 6.0
}

# A bench that reads the parameters, steps the enables and prints the
# outputs at given times.
write_file [file join $scratch known.sv] {
`timescale 1ns / 1ps
module known;
    logic bias_en = 1'b0, drv_en = 1'b0, pa_en = 1'b0, fast = 1'b0, half_en = 1'b0;
    real  vdd = 1.2, in_amplitude = 0.5, out_amplitude, idd;
    pq_model model (.*);
    initial begin
        half_en = $test$plusargs("half");
        #10 bias_en = 1'b1;
        #40 drv_en = 1'b1;
        #40 pa_en = 1'b1;
        #(3.0 + 6.0);
        $display("settling %.9e", out_amplitude);
        #1000;
        $display("settled %.9e %.9e", out_amplitude, idd);
        $finish;
    end
endmodule
}

proc run_model {params args} {
    global root scratch
    exec iverilog -g2012 -o [file join $scratch known] [file join $root model/pq_model.sv] \
        [file join $scratch known.sv]
    exec vvp -n [file join $scratch known] +pq_model_params=$params {*}$args
}

# A half-power set unlike the full one in every stage and current.
set half_set {
    half_drv_gain 1.0  half_drv_sat 0.4  half_drv_smooth 1.0
    half_out_gain 2.0  half_out_sat 1.0  half_out_smooth 2.0
    half_idd_bias 0.5e-3  half_idd_drv 2e-3  half_idd_pa 3e-3  half_idd_c1 0.004  half_idd_c2 0.002
}
set shared_set [dict filter $parameters script {name value} {
    expr {$name ni $::pq::fit::moded}
}]

test fit-model-rapp-point {pq_model's settled output is the two Rapp curves in turn} -body {
    ::pq::fit::write_parameters [file join $scratch known.params] $parameters "# known answers"
    set output [run_model [file join $scratch known.params]]
    regexp -line {^settled (\S+) (\S+)$} $output -> out idd
    # By hand: gate = 0.75 / (1 + (0.75 / 0.8)^4)^(1/4) = 0.650004;
    # out = 2.600017 / (1 + (2.600017 / 2.4)^6)^(1/6) = 2.214902.
    set expected_out 2.214902
    set expected_idd [expr {1e-6 + 1e-3 + 5e-3 + 10e-3 + 0.01 * 2.214902 + 0.005 * 2.214902 ** 2}]
    list [expr {abs($out - $expected_out) < 2e-6}] [expr {abs($idd - $expected_idd) < 1e-7}]
} -result {1 1}

test fit-model-settling-point {one time constant after pa_en's delay the output is 63 % on} -body {
    set output [run_model [file join $scratch known.params]]
    regexp -line {^settling (\S+)$} $output -> out
    # 1 - exp(-1) of 2.214902, within one 50 ps update of the model
    expr {abs($out - 0.6321206 * 2.214902) < 0.01}
} -result 1

test fit-model-missing-file {vvp exits non-zero without its parameter file} -body {
    run_model [file join $scratch none.params]
} -returnCodes error -match glob -result {*cannot open*}

test fit-model-missing-parameter {vvp exits non-zero when a parameter is missing} -body {
    ::pq::fit::write_parameters [file join $scratch short.params] \
        [dict remove $parameters pa_tau] "# one missing"
    run_model [file join $scratch short.params]
} -returnCodes error -match glob -result {*has no pa_tau*}

test fit-model-garbled-value {vvp exits non-zero on a value that does not parse} -body {
    write_file [file join $scratch garbled.params] \
        [string map {"pa_tau 6.0" "pa_tau 6.0x"} [join [lmap {n v} $parameters {list $n $v}] \n]]\n
    run_model [file join $scratch garbled.params]
} -returnCodes error -match glob -result {*is not a name and a number*}

test fit-model-half-point {with half_en high pq_model follows the half-power set} -body {
    ::pq::fit::write_parameters [file join $scratch both.params] \
        [dict merge $parameters $half_set] "# both modes"
    set full [run_model [file join $scratch both.params]]
    set half [run_model [file join $scratch both.params] +half]
    regexp -line {^settled (\S+) (\S+)$} $full -> full_out
    regexp -line {^settled (\S+) (\S+)$} $half -> out idd
    # By hand: gate = 0.5 / (1 + (0.5 / 0.4)^2)^(1/2) = 0.312348;
    # out = 0.624695 / (1 + 0.624695^4)^(1/4) = 0.602945.
    set expected_idd [expr {1e-6 + 0.5e-3 + 2e-3 + 3e-3 + 0.004 * 0.602945 + 0.002 * 0.602945 ** 2}]
    list [expr {abs($full_out - 2.214902) < 2e-6}] [expr {abs($out - 0.602945) < 2e-6}] \
        [expr {abs($idd - $expected_idd) < 1e-7}]
} -result {1 1 1}

test fit-model-half-only {a file with the half-power set alone runs in that mode only} -body {
    ::pq::fit::write_parameters [file join $scratch half.params] \
        [dict merge $shared_set $half_set] "# half-power mode"
    set half [run_model [file join $scratch half.params] +half]
    regexp -line {^settled (\S+) (\S+)$} $half -> out
    list [expr {abs($out - 0.602945) < 2e-6}] \
        [catch {run_model [file join $scratch half.params]} message] \
        [string match {*has no full-power parameters*} $message]
} -result {1 1 1}

test fit-model-half-missing {half_en high without a half-power set stops vvp} -body {
    run_model [file join $scratch known.params] +half
} -returnCodes error -match glob -result {*has no half-power parameters*}

test fit-model-half-partial {a half-power set short of one parameter stops vvp} -body {
    ::pq::fit::write_parameters [file join $scratch partial.params] \
        [dict remove [dict merge $parameters $half_set] half_idd_c2] "# one missing"
    run_model [file join $scratch partial.params]
} -returnCodes error -match glob -result {*has no half_idd_c2*}

removeDirectory fit_scratch
cleanupTests
