pdown: supply current in power-down with CLK running
* ------------------------------------------------------------------------------
* pdown.sp   power-down supply current, pq_seq in d_cosim
* ------------------------------------------------------------------------------

.include $ROOT/design/pq_coil.sp
.include $ROOT/design/pq_split.sp
.include $ROOT/design/pq_comb.sp
.include $ROOT/design/pq_out.sp
.include $ROOT/design/pq_top.sp

.param tclk = 31.25n

* ---------------------------------------------------------------- supply

Vsup  vsup  0      {vdd}
Lsup  vsup  vdd_l  1n
Rsup  vdd_l vdd    0.2
Lvss  vss   0      50p

* ---------------------------------------------------------------- reference

Iref  0     iref   50u
Rref  iref  0      1Meg

* ---------------------------------------------------------------- clock, reset, enable

Vclk  clk   0 pulse(0 {vdd} 0 1n 1n {tclk / 2 - 1n} {tclk})
Vrst  rst_n 0 pwl(0 {vdd} 2n {vdd} 3n 0 12n 0 13n {vdd})
Ven   en    0 0

* thresholds 2 uV apart, as in the wake bench
.model seq_in adc_bridge(in_low = {vdd / 2 - 1u} in_high = {vdd / 2 + 1u}
+ rise_delay = 10p fall_delay = 10p)
.model seq_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n
+ input_load = 1f)
.model seq_logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq/pq_seq"]

Ain   [clk rst_n en] [clk_d rst_n_d en_d] seq_in
Aseq  [clk_d rst_n_d en_d] [bias_d drv_d pa_d fast_d ready_d] seq_logic
Aout  [bias_d drv_d pa_d fast_d ready_d] [bias_o drv_o pa_o fast_o ready] seq_out

Rbias bias_o bias_en 1k
Rdrv  drv_o  drv_en  1k
Rpa   pa_o   pa_en   1k
Rfast fast_o fast    1k
Rrdy  ready  0       1Meg

* ---------------------------------------------------------------- RF, no carrier

Rrfp  rfip  0 50
Rrfn  rfin  0 50
Rload rfout 0 50

Xtop rfip rfin rfout vdd vss iref bias_en drv_en pa_en fast pq_top

.control
set num_threads=1

* 40 CLK cycles; the current is averaged over the last 16
tran 0.1n 1.25u
meas tran i_sup avg i(vsup) from=750n to=1.25u
let idd_ua = -i_sup * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
